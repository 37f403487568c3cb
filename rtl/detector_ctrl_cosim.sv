// Wrapper that lets ngspice d_cosim run detector_ctrl in Icarus.

`timescale 1ns / 1ps

// din  bit 0 clk, 1 rst_n, 2 cal_req, 3 det_req, 4 edge_seen,
//      68:5 q[64:1] (q[k] on bit k+4), 69 done, 76:70 stored_b[6:0],
//      77 stored_valid
// dout bit 0 fire, 1 ref1_en, 2 ref2_en, 9:3 pf1[6:0], 10 alarm,
//      11 pass, 12 ready
//
// The ivlng shim maps wrongly any port wider than 32 bits, so din comes
// in as four ports that keep the din bit numbers. d_cosim takes their
// bits in declaration order, most significant first, so the A-device
// lists din[77] down to din[0] as if it were one vector.
module detector_ctrl_cosim (
    input  wire [77:69] din_status,
    input  wire [68:37] din_q_upper,
    input  wire [36:5]  din_q_lower,
    input  wire [4:0]   din_timing,
    output wire [12:0]  dout
);

  wire [77:0] din = {din_status, din_q_upper, din_q_lower, din_timing};

  detector_ctrl controller (
      .clk         (din[0]),
      .rst_n       (din[1]),
      .cal_req     (din[2]),
      .det_req     (din[3]),
      .edge_seen   (din[4]),
      .q           (din[68:5]),
      .done        (din[69]),
      .stored_b    (din[76:70]),
      .stored_valid(din[77]),
      .fire        (dout[0]),
      .ref1_en     (dout[1]),
      .ref2_en     (dout[2]),
      .pf1         (dout[9:3]),
      .alarm       (dout[10]),
      .pass        (dout[11]),
      .ready       (dout[12])
  );

endmodule

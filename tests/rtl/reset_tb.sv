`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;                 // left unknown until the first assertion
  logic        cal_req = 1'b0;
  logic        det_req = 1'b0;
  logic        edge_seen = 1'b0;
  logic [6:0]  stored_b = 7'd0;
  logic        stored_valid = 1'b0;
  logic [64:1] q = '0;
  logic        done = 1'b0;
  logic        fire;
  logic        ref1_en;
  logic        ref2_en;
  logic [6:0]  pf1;
  logic        alarm;
  logic        pass;
  logic        ready;

  detector_ctrl dut (.*);

  wire [12:0] outputs = {ready, pass, alarm, pf1, ref2_en, ref1_en, fire};

  logic [12:0] unknown_mask = '0;
  int          samples = 0;
  bit          sampling = 1'b0;

  always #5 clk = ~clk;

  // SAMPLING
  // Every 0.5 ns from just after the first reset assertion, on a grid
  // that never meets a clock edge.
  initial begin
    wait (sampling);
    #0.1;
    forever begin
      for (int bit_index = 0; bit_index < 13; bit_index++)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
          unknown_mask[bit_index] = 1'b1;
      samples++;
      #0.5;
    end
  end

  // LINE STAND-IN
  // A thermometer with code 32 that answers the gated edge, so the
  // outputs move before the second reset.
  always @(posedge clk) edge_seen <= fire;

  always @(posedge fire or negedge fire) begin
    q = fire ? {{32{1'b1}}, {32{1'b0}}} : '0;
    done = fire;
  end

  task automatic pulse_request(input bit calibrate);
    @(negedge clk);
    cal_req = calibrate;
    det_req = !calibrate;
    @(negedge clk);
    cal_req = 1'b0;
    det_req = 1'b0;
  endtask

  initial begin
    int ones;

    // First reset, asserted from an unknown level.
    #1.2;
    rst_n = 1'b0;
    sampling = 1'b1;
    #48.8;
    rst_n = 1'b1;

    // Requests so that the registers leave their reset values.
    pulse_request(1'b1);
    repeat (16) @(posedge clk);
    pulse_request(1'b0);
    repeat (4) @(posedge clk);

    // Second reset in the middle of a slot, then released on a falling edge.
    #3;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);

    // Short reset pulse away from any edge.
    pulse_request(1'b1);
    repeat (5) @(posedge clk);
    #2;
    rst_n = 1'b0;
    #1;
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #1;

    if (samples == 0) begin
      $display("no samples taken");
      $fatal(1);
    end

    ones = 0;
    for (int bit_index = 0; bit_index < 13; bit_index++) ones += unknown_mask[bit_index];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", ones);
    $finish;
  end

  initial begin
    #10us;
    $display("reset test did not finish");
    $fatal(1);
  end

endmodule

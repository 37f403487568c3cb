// Calibration and detection controller for the pukeko-watch Vernier line.

module detector_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_req,
    input  logic        det_req,
    input  logic        edge_seen,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [6:0]  stored_b,       // stored-baseline check not built yet
    input  logic        stored_valid,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [64:1] q,
    input  logic        done,
    output logic        fire,
    output logic        ref1_en,
    output logic        ref2_en,
    output logic [6:0]  pf1,
    output logic        alarm,
    output logic        pass,
    output logic        ready
);

  // SLOT TIMING
  localparam logic [1:0] PHASE_FIRST = 2'd0;  // cycle after the opening edge
  localparam logic [1:0] PHASE_SECOND = 2'd1;
  localparam logic [1:0] PHASE_LAST = 2'd2;

  // SERVICE STATES
  localparam logic [1:0] STATE_IDLE = 2'd0;
  localparam logic [1:0] STATE_WAIT = 2'd1;   // accepted, waiting for a slot to open
  localparam logic [1:0] STATE_RUN = 2'd2;

  // CALIBRATION SLOTS
  localparam logic [1:0] SLOT_BASE = 2'd0;
  localparam logic [1:0] SLOT_REF1 = 2'd1;
  localparam logic [1:0] SLOT_REF2 = 2'd2;

  localparam logic [6:0] MIN_STEP = 7'd3;

  logic [1:0]  phase;
  logic [1:0]  state;
  logic        calibrating;
  logic [1:0]  cal_slot;

  logic        edge_ok;
  logic        done_capture;
  logic [6:0]  first_one;       // taken at capture with the spread check,
  logic        spread_ok;       // so only the compare is left for the opening edge

  logic [6:0]  base_code;
  logic        base_ok;
  logic [6:0]  ref1_code;
  logic        ref1_ok;

  logic        cal_valid;
  logic [6:0]  cal_b;
  logic [6:0]  cal_t1;
  logic [6:0]  cal_t2;

  // The slot boundaries follow the reset release, so reset parks phase
  // on the last cycle and the first edge after release opens slot 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      phase <= PHASE_LAST;
    else if (phase == PHASE_LAST)
      phase <= PHASE_FIRST;
    else
      phase <= phase + 2'd1;
  end

  wire opening_edge = (phase == PHASE_LAST);

  // CODE DECODE
  // The count code (64 less the ones) exceeds the first-one code by exactly
  // the zeros above the first one, so the two differ by more than one when
  // two such zeros exist. Two prefix ORs find them in log depth, because a
  // 64-bit popcount does not fit the cycle at the slow corner.
  function automatic logic [64:1] below_of(input logic [64:1] bits);  // [k] = |bits[k-1:1]
    logic [64:1] seen;
    seen = bits << 1;
    for (int step = 1; step < 64; step = step * 2)
      seen = seen | (seen << step);
    return seen;
  endfunction

  logic [6:0]  first_of_q;
  logic [64:1] gap;            // a zero above the first one

  always_comb begin
    first_of_q = 7'd64;
    for (int i = 64; i >= 1; i--)
      if (q[i]) first_of_q = 7'(i - 1);
  end

  assign gap = ~q & below_of(q);

  wire spread_of_q = ~|(gap & below_of(gap));

  wire code_in_range = (first_one >= 7'd1) && (first_one <= 7'd63);

  wire slot_ok = edge_ok && done_capture && spread_ok && code_in_range;

  // CALIBRATION RESULT
  wire [6:0] rise = ref1_code - base_code;
  wire [6:0] fall = base_code - first_one;

  wire cal_good = base_ok && ref1_ok && slot_ok
                  && (ref1_code >= base_code) && (rise >= MIN_STEP)
                  && (base_code >= first_one) && (fall >= MIN_STEP);

  wire [6:0] half_rise = {1'b0, rise[6:1]};
  wire [6:0] half_fall = {1'b0, fall[6:1]};

  // DETECTION RESULT
  // The low bound is tested as code + T2 <= b to keep b - T2 from
  // wrapping. Both sums stay below 96, so 7 bits hold them.
  wire [6:0] upper = cal_b + cal_t1;
  wire [6:0] lower_test = first_one + cal_t2;

  wire out_of_band = (first_one >= upper) || (lower_test <= cal_b);

  wire detect_alarm = !cal_valid || !slot_ok || out_of_band;

  // CHAINING
  // A detection request high on the edge that ends a service keeps the
  // controller in STATE_RUN with fire high, so the next slot opens on that
  // same edge. The result is left on show with ready high for one cycle,
  // and the next edge accepts the chained detection. cal_req on the ending
  // edge stops the chain, because a calibration wins.
  wire chain = det_req && !cal_req;

  // SLOT SAMPLING
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_ok <= 1'b0;
      done_capture <= 1'b0;
      first_one <= 7'd64;
      spread_ok <= 1'b1;
    end else begin
      if (phase == PHASE_FIRST)
        edge_ok <= edge_seen;
      if (phase == PHASE_SECOND) begin
        done_capture <= done;
        first_one <= first_of_q;
        spread_ok <= spread_of_q;
      end
    end
  end

  // REQUESTS AND SERVICE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      calibrating <= 1'b0;
      cal_slot <= SLOT_BASE;
      ready <= 1'b1;
      pass <= 1'b0;
      alarm <= 1'b0;
      pf1 <= 7'd0;
      fire <= 1'b0;
      ref1_en <= 1'b0;
      ref2_en <= 1'b0;
      base_code <= 7'd0;
      base_ok <= 1'b0;
      ref1_code <= 7'd0;
      ref1_ok <= 1'b0;
      cal_valid <= 1'b0;
      cal_b <= 7'd0;
      cal_t1 <= 7'd0;
      cal_t2 <= 7'd0;
    end else begin
      case (state)
        STATE_IDLE: begin
          if (cal_req || det_req) begin
            state <= STATE_WAIT;
            calibrating <= cal_req;
            ready <= 1'b0;
            pass <= 1'b0;
            alarm <= 1'b0;
          end
        end

        STATE_WAIT: begin
          if (opening_edge) begin
            state <= STATE_RUN;
            fire <= 1'b1;
            cal_slot <= SLOT_BASE;
          end
        end

        STATE_RUN: begin
          // ready is high in this state only for the cycle after a chained result
          if (ready) begin
            ready <= 1'b0;
            pass <= 1'b0;
            alarm <= 1'b0;
          end

          if (opening_edge) begin
            if (!calibrating) begin
              state <= chain ? STATE_RUN : STATE_IDLE;
              fire <= chain;
              ready <= 1'b1;
              alarm <= detect_alarm;
              pass <= !detect_alarm;
              pf1 <= first_one;
            end else begin
              case (cal_slot)
                SLOT_BASE: begin
                  base_code <= first_one;
                  base_ok <= slot_ok;
                  cal_slot <= SLOT_REF1;
                  ref1_en <= 1'b1;
                end

                SLOT_REF1: begin
                  ref1_code <= first_one;
                  ref1_ok <= slot_ok;
                  cal_slot <= SLOT_REF2;
                  ref1_en <= 1'b0;
                  ref2_en <= 1'b1;
                end

                default: begin
                  state <= chain ? STATE_RUN : STATE_IDLE;
                  fire <= chain;
                  calibrating <= 1'b0;
                  ref2_en <= 1'b0;
                  ready <= 1'b1;
                  alarm <= !cal_good;
                  pass <= cal_good;
                  pf1 <= base_code;
                  cal_valid <= cal_good;
                  cal_b <= base_code;
                  cal_t1 <= (half_rise > MIN_STEP) ? half_rise : MIN_STEP;
                  cal_t2 <= (half_fall > MIN_STEP) ? half_fall : MIN_STEP;
                end
              endcase
            end
          end
        end

        default: state <= STATE_IDLE;
      endcase
    end
  end

endmodule

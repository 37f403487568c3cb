`timescale 1ns / 1ps

module ctrl_tb;

  // DUT SIGNALS
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_req = 1'b0;
  logic        det_req = 1'b0;
  logic        edge_seen;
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

  // LINE MODEL SETTINGS
  real imbalance_ff = 0.0;        // C(L1) - C(L2) of the unprobed lines
  real probe_l1_ff = 0.0;
  real probe_l2_ff = 0.0;
  real ref1_ff = 40.0;
  real ref2_ff = 40.0;
  int  code_override = -1;        // code forced on the chain, -1 for the model
  int  force_high = 0;            // q wire stuck at 1, 0 for none
  int  force_low_first = 0;       // q wires stuck at 0, 0 for none
  int  force_low_second = 0;
  bit  done_stuck_low = 1'b0;
  bit  edge_blocked = 1'b0;

  // BOOKKEEPING
  int  failures = 0;
  int  checks = 0;
  time t0 = 0;                    // slot 0 opening edge
  int  late_changes = 0;
  int  both_high = 0;
  int  stale_results = 0;         // pass or alarm high while ready is low
  int  late_results = 0;          // ready rising off an opening edge

  // CLOCK AND BENCH EDGE
  always #5 clk = ~clk;

  logic bench_edge = 1'b0;

  always @(posedge clk)
    if (rst_n && ($time >= t0) && ((($time - t0) % 30) == 0))
      fork
        begin
          #2 bench_edge = 1'b1;
          #19 bench_edge = 1'b0;
        end
      join_none

  wire edge_gate = bench_edge & fire;
  assign edge_seen = edge_gate & !edge_blocked;

  // VERNIER CHAIN MODEL
  function automatic int code_with(real ref1_step, real ref2_step);
    real code;
    int rounded;
    code = 32.0 + (imbalance_ff + probe_l1_ff - probe_l2_ff + ref1_step - ref2_step) / 6.0;
    rounded = int'(code);
    if (rounded < 0) rounded = 0;
    if (rounded > 64) rounded = 64;
    return rounded;
  endfunction

  function automatic int model_code();
    if (code_override >= 0) return code_override;
    return code_with(ref1_en ? ref1_ff : 0.0, ref2_en ? ref2_ff : 0.0);
  endfunction

  function automatic logic [64:1] thermometer(int code);
    logic [64:1] pattern;
    for (int k = 1; k <= 64; k++) pattern[k] = (k > code);
    if (force_high != 0) pattern[force_high] = 1'b1;
    if (force_low_first != 0) pattern[force_low_first] = 1'b0;
    if (force_low_second != 0) pattern[force_low_second] = 1'b0;
    return pattern;
  endfunction

  always @(posedge edge_gate) begin
    logic [64:1] pattern;
    pattern = thermometer(model_code());
    #3 q = pattern;
    #2 done = !done_stuck_low;
  end

  always @(negedge bench_edge) begin
    q = '0;
    done = 1'b0;
  end

  // MONITORS
  always @(fire or ref1_en or ref2_en)
    if (rst_n && ((($time - t0) % 30) != 0)) late_changes++;

  always @(alarm or pass)
    if (alarm && pass) both_high++;

  // Outputs move only on rising edges, so the falling edge sees them settled.
  always @(negedge clk)
    if (rst_n && !ready && (pass || alarm)) stale_results++;

  always @(posedge ready)
    if (rst_n && ((($time - t0) % 30) != 0)) late_results++;

  // CHECK HELPERS
  task automatic check(input bit condition, input string name);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t ns", name, $time);
    end
  endtask

  task automatic report();
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
  endtask

  task automatic give_up(input string reason);
    $display("TIMEOUT %s at %0t ns", reason, $time);
    failures++;
    report();
    $fatal(1, "bench stopped: %s", reason);
  endtask

  function automatic time next_opening(input time after);
    return t0 + 30 * ((after - t0) / 30 + 1);
  endfunction

  task automatic wait_until(input time target);
    repeat (int'(target - $time)) #1;
  endtask

  task automatic wait_ready();
    for (int cycle = 0; cycle < 40; cycle++) begin
      if (ready) return;
      @(posedge clk);
      #1;
    end
    give_up("ready stayed low");
  endtask

  task automatic wait_fire(output time rise_time);
    for (int cycle = 0; cycle < 20; cycle++) begin
      @(posedge clk);
      #1;
      if (fire) begin
        rise_time = $time - 1;
        return;
      end
    end
    give_up("fire never rose");
  endtask

  task automatic reset_line_model();
    imbalance_ff = 0.0;
    probe_l1_ff = 0.0;
    probe_l2_ff = 0.0;
    ref1_ff = 40.0;
    ref2_ff = 40.0;
    code_override = -1;
    force_high = 0;
    force_low_first = 0;
    force_low_second = 0;
    done_stuck_low = 1'b0;
    edge_blocked = 1'b0;
  endtask

  // REQUESTS
  // A request is raised at a chosen offset into the slot and held for
  // one cycle, so exactly one rising edge sees it.
  time accept_time;

  task automatic raise(input bit calibrate, input bit detect, input int offset);
    wait_ready();
    wait_until(next_opening($time) + time'(offset));
    cal_req = calibrate;
    det_req = detect;
    @(posedge clk);
    accept_time = $time;
    #1;
    cal_req = 1'b0;
    det_req = 1'b0;
  endtask

  task automatic serve(input bit calibrate, input int offset, input string name,
                       output bit got_alarm, output bit got_pass, output int got_pf1);
    time fire_time;
    raise(calibrate, !calibrate, offset);
    check(!ready && !pass && !alarm, {name, ": ready, pass and alarm low after the accepting edge"});

    wait_fire(fire_time);
    check(fire_time == next_opening(accept_time), {name, ": served from the next slot"});

    if (calibrate) begin
      #5;
      check(fire && !ref1_en && !ref2_en, {name, ": slot b has both references off"});
      #30;
      check(fire && ref1_en && !ref2_en, {name, ": slot c1 has ref1_en"});
      #30;
      check(fire && !ref1_en && ref2_en, {name, ": slot c2 has ref2_en"});
    end else begin
      #5;
      check(fire && !ref1_en && !ref2_en, {name, ": detection slot has both references off"});
    end

    wait_ready();
    check($time - 1 <= fire_time + (calibrate ? 90 : 30), {name, ": result by the end of the last slot"});
    check(!fire && !ref1_en && !ref2_en, {name, ": fire and enables low when ready"});
    check(alarm != pass, {name, ": alarm and pass complementary"});
    got_alarm = alarm;
    got_pass = pass;
    got_pf1 = int'(pf1);
  endtask

  // A calibration with the current line model, expected to succeed or fail.
  task automatic calibrate(input bit expect_good, input int expect_b, input string name);
    bit got_alarm, got_pass;
    int got_pf1;
    serve(1'b1, 12, name, got_alarm, got_pass, got_pf1);
    check(got_pass == expect_good && got_alarm == !expect_good, {name, ": calibration verdict"});
    check(got_pf1 == expect_b, $sformatf("%s: pf1 %0d, expected b %0d", name, got_pf1, expect_b));
  endtask

  task automatic detect(input bit expect_alarm, input int expect_pf1, input string name);
    bit got_alarm, got_pass;
    int got_pf1;
    serve(1'b0, 12, name, got_alarm, got_pass, got_pf1);
    check(got_alarm == expect_alarm && got_pass == !expect_alarm, {name, ": detection verdict"});
    if (expect_pf1 >= 0)
      check(got_pf1 == expect_pf1, $sformatf("%s: pf1 %0d, expected %0d", name, got_pf1, expect_pf1));
  endtask

  // BACK-TO-BACK HELPERS
  localparam int QUIET = 0;
  localparam int PROBE_L1 = 1;
  localparam int PROBE_L2 = 2;
  localparam int DONE_LOW = 3;

  task automatic set_slot_state(input int kind);
    reset_line_model();
    case (kind)
      PROBE_L1: probe_l1_ff = 40.0;
      PROBE_L2: probe_l2_ff = 40.0;
      DONE_LOW: done_stuck_low = 1'b1;
      default: ;
    endcase
  endtask

  // One slot of a held det_req, from its opening edge to just after the
  // edge that ends it. The next slot's line state is set 1 ns after that
  // edge, ahead of the bench edge.
  task automatic stream_slot(input time opening, input int expect_pf1, input bit expect_alarm,
                             input int next_kind, input bit last, input string name);
    wait_until(opening + 15);
    check(fire && !ref1_en && !ref2_en, {name, ": fire high, references off"});
    check(!ready && !pass && !alarm, {name, ": no result while the slot runs"});
    if (last) det_req = 1'b0;

    wait_until(opening + 29);
    check(fire && !ready, {name, ": fire high at the end of the slot"});

    wait_until(opening + 31);
    if (!last) set_slot_state(next_kind);
    check(ready && alarm == expect_alarm && pass == !expect_alarm && int'(pf1) == expect_pf1,
          $sformatf("%s: result alarm %0d pass %0d pf1 %0d, expected alarm %0d pf1 %0d",
                    name, alarm, pass, pf1, expect_alarm, expect_pf1));
    check(fire == !last, {name, last ? ": fire falls after the last slot" : ": fire stays high"});
    check(!ref1_en && !ref2_en, {name, ": references off at the result"});

    wait_until(opening + 39);
    check(ready && alarm == expect_alarm && int'(pf1) == expect_pf1, {name, ": result held for one cycle"});

    wait_until(opening + 41);
    if (last)
      check(ready && !fire && alarm == expect_alarm && int'(pf1) == expect_pf1, {name, ": result stays after the stream"});
    else
      check(!ready && !pass && !alarm && fire, {name, ": next detection accepted one cycle after the result"});
  endtask

  function automatic int threshold(int step);
    return (step / 2 > 3) ? step / 2 : 3;
  endfunction

  // STIMULUS
  initial begin
    int b, c1, c2, t1, t2;
    bit got_alarm, got_pass;
    int got_pf1;
    time fire_time;

    // Reset released half a cycle before the edge that opens slot 0.
    #1;
    rst_n = 1'b0;
    #99;
    rst_n = 1'b1;
    t0 = $time + 5;
    #6;

    check(ready && !alarm && !pass && pf1 == 0, "reset: ready=1 alarm=0 pass=0 pf1=0");
    check(!fire && !ref1_en && !ref2_en, "reset: fire and enables low");

    // UNCALIBRATED DETECTION
    detect(1'b1, 32, "before calibration");

    // IMBALANCE SWEEP
    for (int step = 0; step < 3; step++) begin
      real imbalance;
      string tag;
      imbalance = -48.0 + 48.0 * step;
      tag = $sformatf("imbalance %0.0f fF", imbalance);
      reset_line_model();
      imbalance_ff = imbalance;
      b = code_with(0.0, 0.0);
      calibrate(1'b1, b, {tag, " calibration"});

      detect(1'b0, b, {tag, " unprobed"});
      probe_l1_ff = 40.0;
      detect(1'b1, code_with(0.0, 0.0), {tag, " 40 fF on L1"});
      probe_l1_ff = 0.0;
      probe_l2_ff = 40.0;
      detect(1'b1, code_with(0.0, 0.0), {tag, " 40 fF on L2"});
      probe_l2_ff = 0.0;
      detect(1'b0, b, {tag, " unprobed again"});
    end

    // THRESHOLDS
    // Larger and slightly uneven reference steps give T1 = 7, T2 = 6.
    reset_line_model();
    imbalance_ff = 2.4;
    ref1_ff = 80.0;
    ref2_ff = 80.0;
    b = code_with(0.0, 0.0);
    c1 = code_with(80.0, 0.0);
    c2 = code_with(0.0, 80.0);
    t1 = threshold(c1 - b);
    t2 = threshold(b - c2);
    check(t1 != t2, "thresholds: uneven steps chosen");
    calibrate(1'b1, b, "thresholds calibration");
    code_override = b + t1 - 1;
    detect(1'b0, b + t1 - 1, "code b+T1-1 passes");
    code_override = b + t1;
    detect(1'b1, b + t1, "code b+T1 alarms");
    code_override = b - t2 + 1;
    detect(1'b0, b - t2 + 1, "code b-T2+1 passes");
    code_override = b - t2;
    detect(1'b1, b - t2, "code b-T2 alarms");

    // 24 fF references move the code by 4, so the floor of 3 applies.
    reset_line_model();
    ref1_ff = 24.0;
    ref2_ff = 24.0;
    b = code_with(0.0, 0.0);
    check(threshold(code_with(24.0, 0.0) - b) == 3 && (code_with(24.0, 0.0) - b) / 2 < 3,
          "minimum threshold: floor in force");
    calibrate(1'b1, b, "minimum threshold calibration");
    code_override = b + 2;
    detect(1'b0, b + 2, "code b+2 passes");
    code_override = b + 3;
    detect(1'b1, b + 3, "code b+3 alarms");
    code_override = b - 2;
    detect(1'b0, b - 2, "code b-2 passes");
    code_override = b - 3;
    detect(1'b1, b - 3, "code b-3 alarms");

    // CALIBRATION FAILURES
    reset_line_model();
    ref1_ff = 10.0;
    calibrate(1'b0, 32, "ref1 step under 3 codes");
    reset_line_model();
    detect(1'b1, 32, "detection after failed calibration");

    reset_line_model();
    ref2_ff = 10.0;
    calibrate(1'b0, 32, "ref2 step under 3 codes");

    reset_line_model();
    imbalance_ff = 168.0;
    calibrate(1'b0, 60, "c1 at the full end");

    reset_line_model();
    done_stuck_low = 1'b1;
    calibrate(1'b0, 32, "done low in calibration");

    reset_line_model();
    force_low_first = 40;
    force_low_second = 41;
    calibrate(1'b0, 32, "two-place bubble in calibration");

    reset_line_model();
    calibrate(1'b1, 32, "recalibration");
    detect(1'b0, 32, "quiet after recalibration");

    // DETECTION FAULTS
    reset_line_model();
    probe_l1_ff = 300.0;
    detect(1'b1, 64, "overflow code 64");
    reset_line_model();
    probe_l2_ff = 300.0;
    detect(1'b1, 0, "overflow code 0");

    reset_line_model();
    done_stuck_low = 1'b1;
    detect(1'b1, 32, "done low");

    reset_line_model();
    edge_blocked = 1'b1;
    detect(1'b1, 32, "edge not seen");

    reset_line_model();
    force_high = 10;
    detect(1'b1, 9, "q10 forced high below the first one");
    reset_line_model();
    force_high = 50;
    detect(1'b0, 32, "q50 forced high above the first one");
    reset_line_model();
    force_low_first = 50;
    detect(1'b0, 32, "q50 forced low above the first one");

    reset_line_model();
    force_low_first = 40;
    detect(1'b0, 32, "one-place bubble");
    reset_line_model();
    force_low_first = 40;
    force_low_second = 41;
    detect(1'b1, 32, "two-place bubble");
    reset_line_model();
    force_low_first = 40;
    force_low_second = 45;
    detect(1'b1, 32, "two separate bubbles");

    reset_line_model();
    code_override = 64;
    detect(1'b1, 64, "all zeros");
    reset_line_model();
    code_override = 0;
    detect(1'b1, 0, "all ones");

    // REQUEST TIMING
    reset_line_model();
    detect(1'b0, 32, "quiet before handshake checks");

    for (int offset = 1; offset < 30; offset += 10) begin
      serve(1'b0, offset, $sformatf("request %0d ns into the slot", offset),
            got_alarm, got_pass, got_pf1);
      check(got_pass && got_pf1 == 32, $sformatf("request %0d ns into the slot: result", offset));
    end
    serve(1'b0, 17, "request mid-slot", got_alarm, got_pass, got_pf1);
    check(got_pass, "request mid-slot: result");

    // Accepting on the opening edge itself must still wait a whole slot.
    wait_ready();
    wait_until(next_opening($time) - 1);
    det_req = 1'b1;
    @(posedge clk);
    accept_time = $time;
    #1;
    det_req = 1'b0;
    check(!ready && !pass, "opening-edge request: ready and pass drop");
    wait_fire(fire_time);
    check(fire_time == accept_time + 30, "opening-edge request: served one slot later");
    wait_ready();

    // Both requests together: the calibration wins.
    raise(1'b1, 1'b1, 4);
    wait_fire(fire_time);
    #35;
    check(ref1_en, "both requests: calibration served");
    wait_ready();
    check(pass && pf1 == 32, "both requests: calibration result");
    repeat (9) @(posedge clk);
    #1;
    check(ready && !fire, "both requests: detection dropped");

    // A request while ready is low is ignored.
    raise(1'b1, 1'b0, 4);
    repeat (5) @(posedge clk);
    #1;
    check(!ready, "ignored request: calibration still running");
    det_req = 1'b1;
    @(posedge clk);
    #1;
    det_req = 1'b0;
    wait_ready();
    check(pass, "ignored request: calibration result");
    repeat (9) @(posedge clk);
    #1;
    check(ready && !fire, "ignored request: no detection served");

    // A level held until ready falls gives exactly one detection.
    wait_ready();
    @(negedge clk);
    det_req = 1'b1;
    for (int cycle = 0; cycle < 10 && ready; cycle++) @(posedge clk);
    #1;
    det_req = 1'b0;
    check(!ready, "held level: accepted");
    wait_ready();
    check(pass, "held level: result");
    repeat (9) @(posedge clk);
    #1;
    check(ready && !fire, "held level: one detection only");

    // BACK-TO-BACK DETECTIONS
    // det_req held high gives one result a slot. The fifth slot has done
    // stuck low, so a faulty slot must not leak into the next one.
    reset_line_model();
    calibrate(1'b1, 32, "stream calibration");
    begin
      int kinds[6];
      int codes[6];
      bit alarms[6];
      kinds = '{QUIET, PROBE_L1, PROBE_L2, QUIET, DONE_LOW, QUIET};
      codes = '{32, 39, 25, 32, 32, 32};
      alarms = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0};

      wait_ready();
      wait_until(next_opening($time) + 12);
      det_req = 1'b1;
      @(posedge clk);
      accept_time = $time;
      #1;
      set_slot_state(kinds[0]);
      check(!ready && !pass && !alarm, "stream: first request accepted");
      wait_fire(fire_time);
      check(fire_time == next_opening(accept_time), "stream: first slot opens after the acceptance");
      for (int slot = 0; slot < 6; slot++)
        stream_slot(fire_time + 30 * slot, codes[slot], alarms[slot], (slot < 5) ? kinds[slot + 1] : QUIET,
                    slot == 5, $sformatf("stream slot %0d", slot));
      repeat (9) @(posedge clk);
      #1;
      check(ready && !fire, "stream: no slot after det_req falls");
    end

    // A request raised again while the slot runs is chained too. The L1
    // probe tells the second result from the first.
    reset_line_model();
    raise(1'b0, 1'b1, 12);
    wait_fire(fire_time);
    wait_until(fire_time + 25);
    det_req = 1'b1;
    wait_until(fire_time + 31);
    probe_l1_ff = 40.0;
    check(ready && pass && int'(pf1) == 32 && fire, "raised again: first result shown, fire stays high");
    wait_until(fire_time + 35);
    det_req = 1'b0;
    wait_until(fire_time + 41);
    check(!ready && !pass && !alarm && fire, "raised again: chained request accepted");
    wait_until(fire_time + 61);
    check(ready && alarm && !pass && int'(pf1) == 39 && !fire, "raised again: second result, stream ends");

    // A detection request held through a calibration is chained onto it.
    reset_line_model();
    raise(1'b1, 1'b0, 12);
    det_req = 1'b1;
    wait_fire(fire_time);
    wait_until(fire_time + 91);
    probe_l2_ff = 40.0;
    check(ready && pass && !alarm && int'(pf1) == 32, "after calibration: calibration result shown");
    check(fire && !ref1_en && !ref2_en, "after calibration: detection slot opens with the references off");
    wait_until(fire_time + 101);
    check(!ready && !pass && !alarm, "after calibration: detection accepted");
    wait_until(fire_time + 105);
    det_req = 1'b0;
    wait_until(fire_time + 121);
    check(ready && alarm && !pass && int'(pf1) == 25 && !fire, "after calibration: detection result");

    // Both requests high on the closing edge: no chain, the calibration wins.
    reset_line_model();
    raise(1'b0, 1'b1, 12);
    wait_fire(fire_time);
    wait_until(fire_time + 25);
    cal_req = 1'b1;
    det_req = 1'b1;
    wait_until(fire_time + 31);
    check(ready && pass && !fire, "both at the end: no chained detection");
    wait_until(fire_time + 41);
    cal_req = 1'b0;
    det_req = 1'b0;
    check(!ready && !pass, "both at the end: calibration accepted");
    begin
      time cal_fire;
      wait_fire(cal_fire);
      check(cal_fire == fire_time + 60, "both at the end: calibration served from the next slot");
      #35;
      check(ref1_en, "both at the end: calibration runs");
    end
    wait_ready();
    check(pass && int'(pf1) == 32, "both at the end: calibration result");
    repeat (9) @(posedge clk);
    #1;
    check(ready && !fire, "both at the end: detection dropped");

    // RESET DURING SERVICE
    raise(1'b1, 1'b0, 4);
    wait_fire(fire_time);
    #13;
    rst_n = 1'b0;
    #1;
    check(ready && !alarm && !pass && !fire && !ref1_en && !ref2_en && pf1 == 0,
          "reset during calibration: reset values");
    @(negedge clk);
    rst_n = 1'b1;
    t0 = $time + 5;
    detect(1'b1, 32, "reset clears the calibration");

    // MONITORS
    check(late_changes == 0, $sformatf("fire and enables change only on opening edges (%0d late)", late_changes));
    check(both_high == 0, "alarm and pass never both high");
    check(stale_results == 0, $sformatf("pass and alarm low whenever ready is low (%0d cycles)", stale_results));
    check(late_results == 0, $sformatf("results only on opening edges (%0d late)", late_results));

    report();
    $finish;
  end

  // Stops a hung run.
  initial begin
    #200us;
    give_up("simulation time limit");
  end

endmodule

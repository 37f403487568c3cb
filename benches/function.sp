pukeko-watch function: reset, calibration, then back-to-back detections unprobed, with 40 fF on L1 and with 40 fF on L2

* SUPPLIES
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}

* BIAS
xsource ibias vdd bench_bias

* CLOCK, RESET, TEST EDGE AND REQUESTS
* Reset is released at 15 ns, half a cycle before the edge at 20 ns that
* opens slot 0. Slot n opens at 20+30n ns, and the test edge rises 2 ns later.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_a 50
vrst rst_s 0 pwl(0 0 15n 0 15.1n {vdd})
rrst rst_s rst_a 50
vedge edge_s 0 pulse(0 {vdd} 22n 100p 100p 18.9n 30n)
redge edge_s edge 50
* Calibration is accepted at 20 ns and runs in slots 1 to 3. det_req is held
* over the edges at 140, 170 and 200 ns, so detections follow in slots 4 to 6.
vcal cal_s 0 pwl(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
rcal cal_s cal_a 50
vdet det_s 0 pwl(0 0 132n 0 132.1n {vdd} 212n {vdd} 212.1n 0)
rdet det_s det_a 50

* LINES
xline1 l1_out l1_in bench_line
xline2 l2_out l2_in bench_line

* PROBES
* 500 ohm in series with 40 fF, landed at the driver end while the line rests low,
* 5 ns after the previous slot's bench edge falls
sp1 l1_out pa1 land1 0 probe_switch
xprobe1 pa1 bench_probe c=40f
sp2 l2_out pa2 land2 0 probe_switch
xprobe2 pa2 bench_probe c=40f
vland1 land1 0 pwl(0 0 166n 0 166.1n 1 196n 1 196.1n 0)
vland2 land2 0 pwl(0 0 196n 0 196.1n 1)
.model probe_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* DETECTOR
xdut vdd 0 edge fire ibias l1_out l1_in l2_out l2_in ref1 ref2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated detector

* CONTROLLER BUFFERS
* Kit buffers stand between the bridges and the macro, so no bridge drives or loads it.
* The bridges read the buffer outputs at the load block's output ports.
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 qb32 qb33 qb34 qb35 qb36 qb37 qb38 qb39 qb40 qb41 qb42 qb43 qb44 qb45 qb46 qb47 qb48 qb49 qb50 qb51 qb52 qb53 qb54 qb55 qb56 qb57 qb58 qb59 qb60 qb61 qb62 qb63 qb64 doned seend vdl 0 bench_loads_out
xbfire fire_a 0 0 vdl vdl fire sky130_fd_sc_hd__buf_2
xbref1 ref1_a 0 0 vdl vdl ref1 sky130_fd_sc_hd__buf_2
xbref2 ref2_a 0 0 vdl vdl ref2 sky130_fd_sc_hd__buf_2

* BRIDGES
aadc [clk_a rst_a cal_a det_a seend doned
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+ qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 qb32
+ qb33 qb34 qb35 qb36 qb37 qb38 qb39 qb40 qb41 qb42 qb43 qb44 qb45 qb46 qb47 qb48
+ qb49 qb50 qb51 qb52 qb53 qb54 qb55 qb56 qb57 qb58 qb59 qb60 qb61 qb62 qb63 qb64
+ ] [clk rst_n cal_req det_req edge_seen done_d
+ q_d1 q_d2 q_d3 q_d4 q_d5 q_d6 q_d7 q_d8 q_d9 q_d10 q_d11 q_d12 q_d13 q_d14 q_d15 q_d16
+ q_d17 q_d18 q_d19 q_d20 q_d21 q_d22 q_d23 q_d24 q_d25 q_d26 q_d27 q_d28 q_d29 q_d30 q_d31 q_d32
+ q_d33 q_d34 q_d35 q_d36 q_d37 q_d38 q_d39 q_d40 q_d41 q_d42 q_d43 q_d44 q_d45 q_d46 q_d47 q_d48
+ q_d49 q_d50 q_d51 q_d52 q_d53 q_d54 q_d55 q_d56 q_d57 q_d58 q_d59 q_d60 q_d61 q_d62 q_d63 q_d64
+ ] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* CONTROLLER
* Vectors run from the most significant bit: stored_valid, stored_b, done, q64 to q1,
* edge_seen, det_req, cal_req, rst_n, clk. The stored baseline is not used yet.
alow lo low
.model low d_pulldown(load=0)
actrl [lo lo lo lo lo lo lo lo done_d
+ q_d64 q_d63 q_d62 q_d61 q_d60 q_d59 q_d58 q_d57 q_d56 q_d55 q_d54 q_d53 q_d52 q_d51 q_d50 q_d49
+ q_d48 q_d47 q_d46 q_d45 q_d44 q_d43 q_d42 q_d41 q_d40 q_d39 q_d38 q_d37 q_d36 q_d35 q_d34 q_d33
+ q_d32 q_d31 q_d30 q_d29 q_d28 q_d27 q_d26 q_d25 q_d24 q_d23 q_d22 q_d21 q_d20 q_d19 q_d18 q_d17
+ q_d16 q_d15 q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1
+ edge_seen det_req cal_req rst_n clk]
+ [ready pass alarm pf6 pf5 pf4 pf3 pf2 pf1 pf0 ref2_d ref1_d fire_d] null controller
* The delay stands for the controller's clock-to-output delay and must stay above the
* largest step (100 ps). A change raised inside an accepted step then lands after it.
* With a shorter delay d_cosim cuts the step back to just after the change, and if
* ngspice cuts it once more below that time, Icarus is asked to run backwards.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/detector_ctrl.vvp"] delay=200p
adac [fire_d ref1_d ref2_d ready pass alarm pf6 pf5 pf4 pf3 pf2 pf1 pf0]
+ [fire_a ref1_a ref2_a ready_a pass_a alarm_a pfa6 pfa5 pfa4 pfa3 pfa2 pfa1 pfa0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.csparam supply={vdd}
.control
save v(ready_a) v(pass_a) v(alarm_a) v(pfa0) v(pfa1) v(pfa2) v(pfa3) v(pfa4) v(pfa5) v(pfa6) i(vsup) v(l1_in) v(l2_in) v(done)
* The largest step is held apart from the print step, with breakpoints at every bench edge.
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds XSPICE devices.
* Against trtol 1, trtol 3 holds every code with 0.6 of the time points, whereas trtol 7
* moved the code with 40 fF on L2 by one at tt.
set xtrtol=3
tran 100p 233n 0 100p

* RESULTS
* Results are registered at 140 ns (calibration), 170, 200 and 230 ns. All but
* the last are shown with ready high for one cycle only.
let half = supply/2
meas tran cal_alarm find v(alarm_a) at=142n
meas tran cal_pass find v(pass_a) at=142n
meas tran cal_ready find v(ready_a) at=142n
meas tran cal_pf0 find v(pfa0) at=142n
meas tran cal_pf1 find v(pfa1) at=142n
meas tran cal_pf2 find v(pfa2) at=142n
meas tran cal_pf3 find v(pfa3) at=142n
meas tran cal_pf4 find v(pfa4) at=142n
meas tran cal_pf5 find v(pfa5) at=142n
meas tran cal_pf6 find v(pfa6) at=142n
let cal_code = 1*(cal_pf0 gt half) + 2*(cal_pf1 gt half) + 4*(cal_pf2 gt half) + 8*(cal_pf3 gt half) + 16*(cal_pf4 gt half) + 32*(cal_pf5 gt half) + 64*(cal_pf6 gt half)
echo "cal_code = $&cal_code"
meas tran clear_alarm find v(alarm_a) at=172n
meas tran clear_pass find v(pass_a) at=172n
meas tran clear_ready find v(ready_a) at=172n
meas tran clear_pf0 find v(pfa0) at=172n
meas tran clear_pf1 find v(pfa1) at=172n
meas tran clear_pf2 find v(pfa2) at=172n
meas tran clear_pf3 find v(pfa3) at=172n
meas tran clear_pf4 find v(pfa4) at=172n
meas tran clear_pf5 find v(pfa5) at=172n
meas tran clear_pf6 find v(pfa6) at=172n
let clear_code = 1*(clear_pf0 gt half) + 2*(clear_pf1 gt half) + 4*(clear_pf2 gt half) + 8*(clear_pf3 gt half) + 16*(clear_pf4 gt half) + 32*(clear_pf5 gt half) + 64*(clear_pf6 gt half)
echo "clear_code = $&clear_code"
meas tran left_alarm find v(alarm_a) at=202n
meas tran left_pass find v(pass_a) at=202n
meas tran left_ready find v(ready_a) at=202n
meas tran left_pf0 find v(pfa0) at=202n
meas tran left_pf1 find v(pfa1) at=202n
meas tran left_pf2 find v(pfa2) at=202n
meas tran left_pf3 find v(pfa3) at=202n
meas tran left_pf4 find v(pfa4) at=202n
meas tran left_pf5 find v(pfa5) at=202n
meas tran left_pf6 find v(pfa6) at=202n
let left_code = 1*(left_pf0 gt half) + 2*(left_pf1 gt half) + 4*(left_pf2 gt half) + 8*(left_pf3 gt half) + 16*(left_pf4 gt half) + 32*(left_pf5 gt half) + 64*(left_pf6 gt half)
echo "left_code = $&left_code"
meas tran right_alarm find v(alarm_a) at=232n
meas tran right_pass find v(pass_a) at=232n
meas tran right_ready find v(ready_a) at=232n
meas tran right_pf0 find v(pfa0) at=232n
meas tran right_pf1 find v(pfa1) at=232n
meas tran right_pf2 find v(pfa2) at=232n
meas tran right_pf3 find v(pfa3) at=232n
meas tran right_pf4 find v(pfa4) at=232n
meas tran right_pf5 find v(pfa5) at=232n
meas tran right_pf6 find v(pfa6) at=232n
let right_code = 1*(right_pf0 gt half) + 2*(right_pf1 gt half) + 4*(right_pf2 gt half) + 8*(right_pf3 gt half) + 16*(right_pf4 gt half) + 32*(right_pf5 gt half) + 64*(right_pf6 gt half)
echo "right_code = $&right_code"
let right_clear = (clear_alarm lt half) * (clear_pass gt half) * (clear_ready gt half)
let right_left = (left_alarm gt half) * (left_pass lt half) * (left_ready gt half)
let right_right = (right_alarm gt half) * (right_pass lt half) * (right_ready gt half)
let calibrated = (cal_pass gt half) * (cal_alarm lt half)
let right_decisions = right_clear + right_left + right_right
echo "calibrated = $&calibrated"
echo "right_decisions = $&right_decisions"

* ENERGY
* Slot 5, the middle detection, from its opening edge to the next. It holds
* slot 4's reset wave in place of its own, which runs on into slot 6, as in
* any slot of a back-to-back run. The bench's own 10 uA reference branch is
* taken off.
meas tran charge integ i(vsup) from=170n to=200n
let energy_pj = (-charge - 10u*30n)*supply*1e12
echo "energy_pj = $&energy_pj"
.endc

.include fixture.sp
.include ../cells/detector.spice
.end

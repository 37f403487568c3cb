pukeko-watch function: reset, calibration, then unprobed, 40 fF on L1 and 40 fF on L2

* SUPPLIES
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}

* BIAS
* The 10 uA arrives through a mirrored pfet, so it sags if ibias nears vdd.
iref gref 0 10u
XMR gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS ibias gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CLOCK, RESET, TEST EDGE AND REQUESTS
* Reset is released at 15 ns, half a cycle before the edge at 20 ns that
* opens slot 0. Slot n opens at 20+30n ns, and the test edge rises 2 ns later.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_a 50
vrst rst_s 0 pwl(0 0 15n 0 15.1n {vdd})
rrst rst_s rst_a 50
vedge edge_s 0 pulse(0 {vdd} 22n 100p 100p 18.9n 30n)
redge edge_s edge 50
* calibration accepted at 20 ns and run in slots 1 to 3, detections in slots 5, 7 and 9
vcal cal_s 0 pwl(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
rcal cal_s cal_a 50
vdet det_s 0 pwl(0 0 142n 0 142.1n {vdd} 152n {vdd} 152.1n 0 202n 0 202.1n {vdd} 212n {vdd} 212.1n 0 262n 0 262.1n {vdd} 272n {vdd} 272.1n 0)
rdet det_s det_a 50

* LINES
* 400 fF and 200 ohm each, in five sections
rw11 l1_out w1_1 40
cw11 w1_1 0 80f
rw12 w1_1 w1_2 40
cw12 w1_2 0 80f
rw13 w1_2 w1_3 40
cw13 w1_3 0 80f
rw14 w1_3 w1_4 40
cw14 w1_4 0 80f
rw15 w1_4 l1_in 40
cw15 l1_in 0 80f
rw21 l2_out w2_1 40
cw21 w2_1 0 80f
rw22 w2_1 w2_2 40
cw22 w2_2 0 80f
rw23 w2_2 w2_3 40
cw23 w2_3 0 80f
rw24 w2_3 w2_4 40
cw24 w2_4 0 80f
rw25 w2_4 l2_in 40
cw25 l2_in 0 80f

* PROBES
* 500 ohm in series with 40 fF, landed at the driver end while the line rests low
sp1 l1_out pa1 land1 0 probe_switch
rp1 pa1 pb1 500
cp1 pb1 0 40f
sp2 l2_out pa2 land2 0 probe_switch
rp2 pa2 pb2 500
cp2 pb2 0 40f
vland1 land1 0 pwl(0 0 205n 0 205.1n 1 265n 1 265.1n 0)
vland2 land2 0 pwl(0 0 265n 0 265.1n 1)
.model probe_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* DETECTOR
xdut vdd 0 edge fire ibias l1_out l1_in l2_out l2_in ref1 ref2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated detector

* CONTROLLER BUFFERS
* Kit buffers stand between the bridges and the macro, so no bridge drives or loads it.
xbq1 q1 0 0 vdl vdl qd1 sky130_fd_sc_hd__buf_1
xbq2 q2 0 0 vdl vdl qd2 sky130_fd_sc_hd__buf_1
xbq3 q3 0 0 vdl vdl qd3 sky130_fd_sc_hd__buf_1
xbq4 q4 0 0 vdl vdl qd4 sky130_fd_sc_hd__buf_1
xbq5 q5 0 0 vdl vdl qd5 sky130_fd_sc_hd__buf_1
xbq6 q6 0 0 vdl vdl qd6 sky130_fd_sc_hd__buf_1
xbq7 q7 0 0 vdl vdl qd7 sky130_fd_sc_hd__buf_1
xbq8 q8 0 0 vdl vdl qd8 sky130_fd_sc_hd__buf_1
xbq9 q9 0 0 vdl vdl qd9 sky130_fd_sc_hd__buf_1
xbq10 q10 0 0 vdl vdl qd10 sky130_fd_sc_hd__buf_1
xbq11 q11 0 0 vdl vdl qd11 sky130_fd_sc_hd__buf_1
xbq12 q12 0 0 vdl vdl qd12 sky130_fd_sc_hd__buf_1
xbq13 q13 0 0 vdl vdl qd13 sky130_fd_sc_hd__buf_1
xbq14 q14 0 0 vdl vdl qd14 sky130_fd_sc_hd__buf_1
xbq15 q15 0 0 vdl vdl qd15 sky130_fd_sc_hd__buf_1
xbq16 q16 0 0 vdl vdl qd16 sky130_fd_sc_hd__buf_1
xbq17 q17 0 0 vdl vdl qd17 sky130_fd_sc_hd__buf_1
xbq18 q18 0 0 vdl vdl qd18 sky130_fd_sc_hd__buf_1
xbq19 q19 0 0 vdl vdl qd19 sky130_fd_sc_hd__buf_1
xbq20 q20 0 0 vdl vdl qd20 sky130_fd_sc_hd__buf_1
xbq21 q21 0 0 vdl vdl qd21 sky130_fd_sc_hd__buf_1
xbq22 q22 0 0 vdl vdl qd22 sky130_fd_sc_hd__buf_1
xbq23 q23 0 0 vdl vdl qd23 sky130_fd_sc_hd__buf_1
xbq24 q24 0 0 vdl vdl qd24 sky130_fd_sc_hd__buf_1
xbq25 q25 0 0 vdl vdl qd25 sky130_fd_sc_hd__buf_1
xbq26 q26 0 0 vdl vdl qd26 sky130_fd_sc_hd__buf_1
xbq27 q27 0 0 vdl vdl qd27 sky130_fd_sc_hd__buf_1
xbq28 q28 0 0 vdl vdl qd28 sky130_fd_sc_hd__buf_1
xbq29 q29 0 0 vdl vdl qd29 sky130_fd_sc_hd__buf_1
xbq30 q30 0 0 vdl vdl qd30 sky130_fd_sc_hd__buf_1
xbq31 q31 0 0 vdl vdl qd31 sky130_fd_sc_hd__buf_1
xbq32 q32 0 0 vdl vdl qd32 sky130_fd_sc_hd__buf_1
xbq33 q33 0 0 vdl vdl qd33 sky130_fd_sc_hd__buf_1
xbq34 q34 0 0 vdl vdl qd34 sky130_fd_sc_hd__buf_1
xbq35 q35 0 0 vdl vdl qd35 sky130_fd_sc_hd__buf_1
xbq36 q36 0 0 vdl vdl qd36 sky130_fd_sc_hd__buf_1
xbq37 q37 0 0 vdl vdl qd37 sky130_fd_sc_hd__buf_1
xbq38 q38 0 0 vdl vdl qd38 sky130_fd_sc_hd__buf_1
xbq39 q39 0 0 vdl vdl qd39 sky130_fd_sc_hd__buf_1
xbq40 q40 0 0 vdl vdl qd40 sky130_fd_sc_hd__buf_1
xbq41 q41 0 0 vdl vdl qd41 sky130_fd_sc_hd__buf_1
xbq42 q42 0 0 vdl vdl qd42 sky130_fd_sc_hd__buf_1
xbq43 q43 0 0 vdl vdl qd43 sky130_fd_sc_hd__buf_1
xbq44 q44 0 0 vdl vdl qd44 sky130_fd_sc_hd__buf_1
xbq45 q45 0 0 vdl vdl qd45 sky130_fd_sc_hd__buf_1
xbq46 q46 0 0 vdl vdl qd46 sky130_fd_sc_hd__buf_1
xbq47 q47 0 0 vdl vdl qd47 sky130_fd_sc_hd__buf_1
xbq48 q48 0 0 vdl vdl qd48 sky130_fd_sc_hd__buf_1
xbq49 q49 0 0 vdl vdl qd49 sky130_fd_sc_hd__buf_1
xbq50 q50 0 0 vdl vdl qd50 sky130_fd_sc_hd__buf_1
xbq51 q51 0 0 vdl vdl qd51 sky130_fd_sc_hd__buf_1
xbq52 q52 0 0 vdl vdl qd52 sky130_fd_sc_hd__buf_1
xbq53 q53 0 0 vdl vdl qd53 sky130_fd_sc_hd__buf_1
xbq54 q54 0 0 vdl vdl qd54 sky130_fd_sc_hd__buf_1
xbq55 q55 0 0 vdl vdl qd55 sky130_fd_sc_hd__buf_1
xbq56 q56 0 0 vdl vdl qd56 sky130_fd_sc_hd__buf_1
xbq57 q57 0 0 vdl vdl qd57 sky130_fd_sc_hd__buf_1
xbq58 q58 0 0 vdl vdl qd58 sky130_fd_sc_hd__buf_1
xbq59 q59 0 0 vdl vdl qd59 sky130_fd_sc_hd__buf_1
xbq60 q60 0 0 vdl vdl qd60 sky130_fd_sc_hd__buf_1
xbq61 q61 0 0 vdl vdl qd61 sky130_fd_sc_hd__buf_1
xbq62 q62 0 0 vdl vdl qd62 sky130_fd_sc_hd__buf_1
xbq63 q63 0 0 vdl vdl qd63 sky130_fd_sc_hd__buf_1
xbq64 q64 0 0 vdl vdl qd64 sky130_fd_sc_hd__buf_1
xbdone done 0 0 vdl vdl doned sky130_fd_sc_hd__buf_1
xbseen gated 0 0 vdl vdl seend sky130_fd_sc_hd__buf_1
xbfire fire_a 0 0 vdl vdl fire sky130_fd_sc_hd__buf_2
xbref1 ref1_a 0 0 vdl vdl ref1 sky130_fd_sc_hd__buf_2
xbref2 ref2_a 0 0 vdl vdl ref2 sky130_fd_sc_hd__buf_2

* BRIDGES
aadc [clk_a rst_a cal_a det_a seend doned
+ qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16
+ qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30 qd31 qd32
+ qd33 qd34 qd35 qd36 qd37 qd38 qd39 qd40 qd41 qd42 qd43 qd44 qd45 qd46 qd47 qd48
+ qd49 qd50 qd51 qd52 qd53 qd54 qd55 qd56 qd57 qd58 qd59 qd60 qd61 qd62 qd63 qd64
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
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/detector_ctrl.vvp"] delay=10p
adac [fire_d ref1_d ref2_d ready pass alarm pf6 pf5 pf4 pf3 pf2 pf1 pf0]
+ [fire_a ref1_a ref2_a ready_a pass_a alarm_a pfa6 pfa5 pfa4 pfa3 pfa2 pfa1 pfa0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.csparam supply={vdd}
.control
save v(ready_a) v(pass_a) v(alarm_a) v(pfa0) v(pfa1) v(pfa2) v(pfa3) v(pfa4) v(pfa5) v(pfa6) i(vsup) v(l1_in) v(l2_in) v(done)
* The largest step is held apart from the print step, with breakpoints at every bench edge.
tran 100p 326n 0 100p

* RESULTS
* Calibration ends at 140 ns, detections at 200, 260 and 320 ns.
let half = supply/2
meas tran cal_alarm find v(alarm_a) at=145n
meas tran cal_pass find v(pass_a) at=145n
meas tran cal_ready find v(ready_a) at=145n
meas tran cal_pf0 find v(pfa0) at=145n
meas tran cal_pf1 find v(pfa1) at=145n
meas tran cal_pf2 find v(pfa2) at=145n
meas tran cal_pf3 find v(pfa3) at=145n
meas tran cal_pf4 find v(pfa4) at=145n
meas tran cal_pf5 find v(pfa5) at=145n
meas tran cal_pf6 find v(pfa6) at=145n
let cal_code = 1*(cal_pf0 gt half) + 2*(cal_pf1 gt half) + 4*(cal_pf2 gt half) + 8*(cal_pf3 gt half) + 16*(cal_pf4 gt half) + 32*(cal_pf5 gt half) + 64*(cal_pf6 gt half)
echo "cal_code = $&cal_code"
meas tran clear_alarm find v(alarm_a) at=205n
meas tran clear_pass find v(pass_a) at=205n
meas tran clear_ready find v(ready_a) at=205n
meas tran clear_pf0 find v(pfa0) at=205n
meas tran clear_pf1 find v(pfa1) at=205n
meas tran clear_pf2 find v(pfa2) at=205n
meas tran clear_pf3 find v(pfa3) at=205n
meas tran clear_pf4 find v(pfa4) at=205n
meas tran clear_pf5 find v(pfa5) at=205n
meas tran clear_pf6 find v(pfa6) at=205n
let clear_code = 1*(clear_pf0 gt half) + 2*(clear_pf1 gt half) + 4*(clear_pf2 gt half) + 8*(clear_pf3 gt half) + 16*(clear_pf4 gt half) + 32*(clear_pf5 gt half) + 64*(clear_pf6 gt half)
echo "clear_code = $&clear_code"
meas tran left_alarm find v(alarm_a) at=265n
meas tran left_pass find v(pass_a) at=265n
meas tran left_ready find v(ready_a) at=265n
meas tran left_pf0 find v(pfa0) at=265n
meas tran left_pf1 find v(pfa1) at=265n
meas tran left_pf2 find v(pfa2) at=265n
meas tran left_pf3 find v(pfa3) at=265n
meas tran left_pf4 find v(pfa4) at=265n
meas tran left_pf5 find v(pfa5) at=265n
meas tran left_pf6 find v(pfa6) at=265n
let left_code = 1*(left_pf0 gt half) + 2*(left_pf1 gt half) + 4*(left_pf2 gt half) + 8*(left_pf3 gt half) + 16*(left_pf4 gt half) + 32*(left_pf5 gt half) + 64*(left_pf6 gt half)
echo "left_code = $&left_code"
meas tran right_alarm find v(alarm_a) at=325n
meas tran right_pass find v(pass_a) at=325n
meas tran right_ready find v(ready_a) at=325n
meas tran right_pf0 find v(pfa0) at=325n
meas tran right_pf1 find v(pfa1) at=325n
meas tran right_pf2 find v(pfa2) at=325n
meas tran right_pf3 find v(pfa3) at=325n
meas tran right_pf4 find v(pfa4) at=325n
meas tran right_pf5 find v(pfa5) at=325n
meas tran right_pf6 find v(pfa6) at=325n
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
* Supply energy of the unprobed detection slot, 170 to 200 ns, bias included
meas tran charge integ i(vsup) from=170n to=200n
let energy_pj = (-charge + 10u*30n)*supply*1e12
echo "energy_pj = $&energy_pj"
.endc

.include ../cells/detector.spice
.end

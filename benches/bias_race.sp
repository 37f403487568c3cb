pukeko-watch bias race: vbn and vbpd over one race of the whole detector

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
xsource ibias vdd bench_bias

* TEST EDGE AND CONTROLS
* fire is held high, so the first edge races the lines from the operating point
vedge edge_s 0 pulse(0 {vdd} 1n 100p 100p 19n 40n)
redge edge_s edge 50
vfire fire_s 0 {vdd}
rfire fire_s fire_a 50
xbfire fire_a 0 0 vdl vdl fire sky130_fd_sc_hd__buf_2
xbref1 0 0 0 vdl vdl ref1 sky130_fd_sc_hd__buf_2
xbref2 0 0 0 vdl vdl ref2 sky130_fd_sc_hd__buf_2

* LINES
xline1 l1_out l1_in bench_line
xline2 l2_out l2_in bench_line

* DETECTOR AND LOADS
xdut vdd 0 edge fire ibias l1_out l1_in l2_out l2_in ref1 ref2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated detector
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated vdl 0 bench_loads

.csparam supply={vdd}
.control
save v(xdut.vbn) v(xdut.vbpd) v(done)
tran 10p 19n 0 100p

* BIAS MOVE
* The drawn chain is extracted as capacitance only, so its vbn and vss are
* single nodes. The move is read on vbn against ground at the chain, from
* just before the edge to the end of the race.
let half = supply/2
meas tran tdone when v(done)=half rise=1
meas tran rest find v(xdut.vbn) at=0.9n
meas tran low min v(xdut.vbn) from=0.9n to=tdone
meas tran high max v(xdut.vbn) from=0.9n to=tdone
meas tran vbpd_rest find v(xdut.vbpd) at=0.9n
meas tran vbpd_low min v(xdut.vbpd) from=0.9n to=tdone
meas tran vbpd_high max v(xdut.vbpd) from=0.9n to=tdone
let vbn_move_mv = max(high - rest, rest - low)*1000
let vbpd_move_mv = max(vbpd_high - vbpd_rest, vbpd_rest - vbpd_low)*1000
let done_ns = tdone*1e9
echo "vbn_move_mv = $&vbn_move_mv"
echo "vbpd_move_mv = $&vbpd_move_mv"
echo "done_ns = $&done_ns"
.endc

.include fixture.sp
.include ../cells/detector.spice
.end

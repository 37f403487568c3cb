pukeko-watch sweep: code against a probe from 100 fF on L2 to 100 fF on L1

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
iref gref 0 10u
XMR gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS ibias gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TEST EDGE AND CONTROLS
vedge edge_s 0 pulse(0 {vdd} 2n 100p 100p 19n 40n)
redge edge_s edge 50
vfire fire_s 0 {vdd}
rfire fire_s fire_a 50
xbfire fire_a 0 0 vdl vdl fire sky130_fd_sc_hd__buf_2
xbref1 0 0 0 vdl vdl ref1 sky130_fd_sc_hd__buf_2
xbref2 0 0 0 vdl vdl ref2 sky130_fd_sc_hd__buf_2

* LINES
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
* 500 ohm in series with the probe capacitance, at the driver end
.param probe1=0 probe2=0
rp1 l1_out pb1 500
cp1 pb1 0 {probe1 + 1e-18}
rp2 l2_out pb2 500
cp2 pb2 0 {probe2 + 1e-18}

* DETECTOR AND q LOADS
xdut vdd 0 edge fire ibias l1_out l1_in l2_out l2_in ref1 ref2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated detector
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

.csparam supply={vdd}
.control
save v(done) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63) v(q64)
let half = supply/2
foreach probe -100 -80 -60 -40 -20 0 20 40 60 80 100
  let on_l1 = $probe*1e-15*($probe gt 0)
  let on_l2 = -$probe*1e-15*($probe lt 0)
  set value1 = $&on_l1
  set value2 = $&on_l2
  alterparam probe1 = $value1
  alterparam probe2 = $value2
  reset
  tran 100p 18n 0 100p

  * Latch outputs and done at the capture time, the end of the run
  let last = length(time) - 1
  let bits = vector(64)
  let k = 1
  while k <= 64
    let bits[k-1] = v(q{$&k})[last] gt half
    let k = k + 1
  end
  let finished = v(done)[last] gt half
  echo sweep_point $probe $&finished $&bits
  destroy tran1
end
.endc

.include ../cells/detector.spice
.end

pukeko-watch chain step check: 50-stage delay at the chosen step against a 1 ps step

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
iref gref 0 10u
XMR gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS ibias gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbias ibias vbn vbp vdd 0 bias_mirror

* RACE EDGE
* One edge through 50 ohm into the two receivers, so the chain inputs differ by t0 alone
vedge edge_s 0 pulse(0 {vdd} 0.5n 100p 100p 20n 40n)
redge edge_s edge 50
xrx1 edge r1 vbn vbp vdd 0 fast_element
xrx2 edge sin vbn vbp vdd 0 fast_element
xt0 r1 fin vbn vbp vdd 0 initial_delay
xchain fin sin q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done vbn vbp vdd 0 vernier_chain

* q LOADS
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

.csparam supply={vdd}
.control
save v(xchain.f0) v(xchain.f50)
let half = supply/2

* REFERENCE
tran 1p 8n 0 1p
meas tran ref0 when v(xchain.f0)=half rise=1
meas tran ref50 when v(xchain.f50)=half rise=1
reset

* CHOSEN SETTING
tran 10p 8n 0 100p
meas tran run0 when v(xchain.f0)=half rise=1
meas tran run50 when v(xchain.f50)=half rise=1
let chosen = run50 - run0
let reference = tran1.ref50 - tran1.ref0
let step_error_ps = (chosen - reference)*1e12
let delay_ns = reference*1e9
echo "delay_50_stages_ns = $&delay_ns"
echo "step_error_ps = $&step_error_ps"
.endc

.include ../cells/fast_element.spice
.include ../cells/initial_delay.spice
.include ../cells/vernier_chain.spice
.include ../cells/bias_mirror.spice
.end

* BENCH BIAS
* The 10 uA arrives through a mirrored pfet, so it sags if ibias nears vdd.
.subckt bench_bias ibias vdd params: current=10u
iref gref 0 {current}
XMR gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS ibias gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bench_bias

* KEY-BUS LINE
* 400 fF and 200 ohm in five sections. scale sets the line's own capacitance (1.12 for +12 %).
.subckt bench_line near far params: scale=1
rw1 near w1 40
cw1 w1 0 {80f*scale}
rw2 w1 w2 40
cw2 w2 0 {80f*scale}
rw3 w2 w3 40
cw3 w3 0 {80f*scale}
rw4 w3 w4 40
cw4 w4 0 {80f*scale}
rw5 w4 far 40
cw5 far 0 {80f*scale}
.ends bench_line

* PROBE
* 500 ohm in series with the probe. Below 1 aF the capacitor is held at 1 aF, which stands for no probe.
.subckt bench_probe node params: c=0
rp node tip 500
cp tip 0 {max(c, 1e-18)}
.ends bench_probe

* OUTPUT LOADS
* A kit buffer on every q, on done and on gated, as the controller's inputs load them.
* bench_loads_out also brings the buffer outputs to ports.
.subckt bench_loads_out q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30 qd31 qd32 qd33 qd34 qd35 qd36 qd37 qd38 qd39 qd40 qd41 qd42 qd43 qd44 qd45 qd46 qd47 qd48 qd49 qd50 qd51 qd52 qd53 qd54 qd55 qd56 qd57 qd58 qd59 qd60 qd61 qd62 qd63 qd64 doned seend vdl vss
xbq1 q1 vss vss vdl vdl qd1 sky130_fd_sc_hd__buf_1
xbq2 q2 vss vss vdl vdl qd2 sky130_fd_sc_hd__buf_1
xbq3 q3 vss vss vdl vdl qd3 sky130_fd_sc_hd__buf_1
xbq4 q4 vss vss vdl vdl qd4 sky130_fd_sc_hd__buf_1
xbq5 q5 vss vss vdl vdl qd5 sky130_fd_sc_hd__buf_1
xbq6 q6 vss vss vdl vdl qd6 sky130_fd_sc_hd__buf_1
xbq7 q7 vss vss vdl vdl qd7 sky130_fd_sc_hd__buf_1
xbq8 q8 vss vss vdl vdl qd8 sky130_fd_sc_hd__buf_1
xbq9 q9 vss vss vdl vdl qd9 sky130_fd_sc_hd__buf_1
xbq10 q10 vss vss vdl vdl qd10 sky130_fd_sc_hd__buf_1
xbq11 q11 vss vss vdl vdl qd11 sky130_fd_sc_hd__buf_1
xbq12 q12 vss vss vdl vdl qd12 sky130_fd_sc_hd__buf_1
xbq13 q13 vss vss vdl vdl qd13 sky130_fd_sc_hd__buf_1
xbq14 q14 vss vss vdl vdl qd14 sky130_fd_sc_hd__buf_1
xbq15 q15 vss vss vdl vdl qd15 sky130_fd_sc_hd__buf_1
xbq16 q16 vss vss vdl vdl qd16 sky130_fd_sc_hd__buf_1
xbq17 q17 vss vss vdl vdl qd17 sky130_fd_sc_hd__buf_1
xbq18 q18 vss vss vdl vdl qd18 sky130_fd_sc_hd__buf_1
xbq19 q19 vss vss vdl vdl qd19 sky130_fd_sc_hd__buf_1
xbq20 q20 vss vss vdl vdl qd20 sky130_fd_sc_hd__buf_1
xbq21 q21 vss vss vdl vdl qd21 sky130_fd_sc_hd__buf_1
xbq22 q22 vss vss vdl vdl qd22 sky130_fd_sc_hd__buf_1
xbq23 q23 vss vss vdl vdl qd23 sky130_fd_sc_hd__buf_1
xbq24 q24 vss vss vdl vdl qd24 sky130_fd_sc_hd__buf_1
xbq25 q25 vss vss vdl vdl qd25 sky130_fd_sc_hd__buf_1
xbq26 q26 vss vss vdl vdl qd26 sky130_fd_sc_hd__buf_1
xbq27 q27 vss vss vdl vdl qd27 sky130_fd_sc_hd__buf_1
xbq28 q28 vss vss vdl vdl qd28 sky130_fd_sc_hd__buf_1
xbq29 q29 vss vss vdl vdl qd29 sky130_fd_sc_hd__buf_1
xbq30 q30 vss vss vdl vdl qd30 sky130_fd_sc_hd__buf_1
xbq31 q31 vss vss vdl vdl qd31 sky130_fd_sc_hd__buf_1
xbq32 q32 vss vss vdl vdl qd32 sky130_fd_sc_hd__buf_1
xbq33 q33 vss vss vdl vdl qd33 sky130_fd_sc_hd__buf_1
xbq34 q34 vss vss vdl vdl qd34 sky130_fd_sc_hd__buf_1
xbq35 q35 vss vss vdl vdl qd35 sky130_fd_sc_hd__buf_1
xbq36 q36 vss vss vdl vdl qd36 sky130_fd_sc_hd__buf_1
xbq37 q37 vss vss vdl vdl qd37 sky130_fd_sc_hd__buf_1
xbq38 q38 vss vss vdl vdl qd38 sky130_fd_sc_hd__buf_1
xbq39 q39 vss vss vdl vdl qd39 sky130_fd_sc_hd__buf_1
xbq40 q40 vss vss vdl vdl qd40 sky130_fd_sc_hd__buf_1
xbq41 q41 vss vss vdl vdl qd41 sky130_fd_sc_hd__buf_1
xbq42 q42 vss vss vdl vdl qd42 sky130_fd_sc_hd__buf_1
xbq43 q43 vss vss vdl vdl qd43 sky130_fd_sc_hd__buf_1
xbq44 q44 vss vss vdl vdl qd44 sky130_fd_sc_hd__buf_1
xbq45 q45 vss vss vdl vdl qd45 sky130_fd_sc_hd__buf_1
xbq46 q46 vss vss vdl vdl qd46 sky130_fd_sc_hd__buf_1
xbq47 q47 vss vss vdl vdl qd47 sky130_fd_sc_hd__buf_1
xbq48 q48 vss vss vdl vdl qd48 sky130_fd_sc_hd__buf_1
xbq49 q49 vss vss vdl vdl qd49 sky130_fd_sc_hd__buf_1
xbq50 q50 vss vss vdl vdl qd50 sky130_fd_sc_hd__buf_1
xbq51 q51 vss vss vdl vdl qd51 sky130_fd_sc_hd__buf_1
xbq52 q52 vss vss vdl vdl qd52 sky130_fd_sc_hd__buf_1
xbq53 q53 vss vss vdl vdl qd53 sky130_fd_sc_hd__buf_1
xbq54 q54 vss vss vdl vdl qd54 sky130_fd_sc_hd__buf_1
xbq55 q55 vss vss vdl vdl qd55 sky130_fd_sc_hd__buf_1
xbq56 q56 vss vss vdl vdl qd56 sky130_fd_sc_hd__buf_1
xbq57 q57 vss vss vdl vdl qd57 sky130_fd_sc_hd__buf_1
xbq58 q58 vss vss vdl vdl qd58 sky130_fd_sc_hd__buf_1
xbq59 q59 vss vss vdl vdl qd59 sky130_fd_sc_hd__buf_1
xbq60 q60 vss vss vdl vdl qd60 sky130_fd_sc_hd__buf_1
xbq61 q61 vss vss vdl vdl qd61 sky130_fd_sc_hd__buf_1
xbq62 q62 vss vss vdl vdl qd62 sky130_fd_sc_hd__buf_1
xbq63 q63 vss vss vdl vdl qd63 sky130_fd_sc_hd__buf_1
xbq64 q64 vss vss vdl vdl qd64 sky130_fd_sc_hd__buf_1
xbdone done vss vss vdl vdl doned sky130_fd_sc_hd__buf_1
xbseen gated vss vss vdl vdl seend sky130_fd_sc_hd__buf_1
.ends bench_loads_out

.subckt bench_loads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated vdl vss
xout q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30 qd31 qd32 qd33 qd34 qd35 qd36 qd37 qd38 qd39 qd40 qd41 qd42 qd43 qd44 qd45 qd46 qd47 qd48 qd49 qd50 qd51 qd52 qd53 qd54 qd55 qd56 qd57 qd58 qd59 qd60 qd61 qd62 qd63 qd64 doned seend vdl vss bench_loads_out
.ends bench_loads

.include fast_element.spice
.include slow_element.spice
.include lag_element.spice
.include tap_buffer.spice
.include nand_latch.spice
.include vernier_stage.spice
.include initial_delay.spice

.subckt vernier_chain fin sin q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done vbn vdd vss
XT0 fin f_start sin s_start vbn vdd vss initial_delay

* STAGES
* A dummy stage at each end gives stages 1 and 64 the same neighbours as the rest
XD0 f_start f0 s_start s0 qdummy0 vbn vdd vss vernier_stage
X1 f0 f1 s0 s1 q1 vbn vdd vss vernier_stage
X2 f1 f2 s1 s2 q2 vbn vdd vss vernier_stage
X3 f2 f3 s2 s3 q3 vbn vdd vss vernier_stage
X4 f3 f4 s3 s4 q4 vbn vdd vss vernier_stage
X5 f4 f5 s4 s5 q5 vbn vdd vss vernier_stage
X6 f5 f6 s5 s6 q6 vbn vdd vss vernier_stage
X7 f6 f7 s6 s7 q7 vbn vdd vss vernier_stage
X8 f7 f8 s7 s8 q8 vbn vdd vss vernier_stage
X9 f8 f9 s8 s9 q9 vbn vdd vss vernier_stage
X10 f9 f10 s9 s10 q10 vbn vdd vss vernier_stage
X11 f10 f11 s10 s11 q11 vbn vdd vss vernier_stage
X12 f11 f12 s11 s12 q12 vbn vdd vss vernier_stage
X13 f12 f13 s12 s13 q13 vbn vdd vss vernier_stage
X14 f13 f14 s13 s14 q14 vbn vdd vss vernier_stage
X15 f14 f15 s14 s15 q15 vbn vdd vss vernier_stage
X16 f15 f16 s15 s16 q16 vbn vdd vss vernier_stage
X17 f16 f17 s16 s17 q17 vbn vdd vss vernier_stage
X18 f17 f18 s17 s18 q18 vbn vdd vss vernier_stage
X19 f18 f19 s18 s19 q19 vbn vdd vss vernier_stage
X20 f19 f20 s19 s20 q20 vbn vdd vss vernier_stage
X21 f20 f21 s20 s21 q21 vbn vdd vss vernier_stage
X22 f21 f22 s21 s22 q22 vbn vdd vss vernier_stage
X23 f22 f23 s22 s23 q23 vbn vdd vss vernier_stage
X24 f23 f24 s23 s24 q24 vbn vdd vss vernier_stage
X25 f24 f25 s24 s25 q25 vbn vdd vss vernier_stage
X26 f25 f26 s25 s26 q26 vbn vdd vss vernier_stage
X27 f26 f27 s26 s27 q27 vbn vdd vss vernier_stage
X28 f27 f28 s27 s28 q28 vbn vdd vss vernier_stage
X29 f28 f29 s28 s29 q29 vbn vdd vss vernier_stage
X30 f29 f30 s29 s30 q30 vbn vdd vss vernier_stage
X31 f30 f31 s30 s31 q31 vbn vdd vss vernier_stage
X32 f31 f32 s31 s32 q32 vbn vdd vss vernier_stage
X33 f32 f33 s32 s33 q33 vbn vdd vss vernier_stage
X34 f33 f34 s33 s34 q34 vbn vdd vss vernier_stage
X35 f34 f35 s34 s35 q35 vbn vdd vss vernier_stage
X36 f35 f36 s35 s36 q36 vbn vdd vss vernier_stage
X37 f36 f37 s36 s37 q37 vbn vdd vss vernier_stage
X38 f37 f38 s37 s38 q38 vbn vdd vss vernier_stage
X39 f38 f39 s38 s39 q39 vbn vdd vss vernier_stage
X40 f39 f40 s39 s40 q40 vbn vdd vss vernier_stage
X41 f40 f41 s40 s41 q41 vbn vdd vss vernier_stage
X42 f41 f42 s41 s42 q42 vbn vdd vss vernier_stage
X43 f42 f43 s42 s43 q43 vbn vdd vss vernier_stage
X44 f43 f44 s43 s44 q44 vbn vdd vss vernier_stage
X45 f44 f45 s44 s45 q45 vbn vdd vss vernier_stage
X46 f45 f46 s45 s46 q46 vbn vdd vss vernier_stage
X47 f46 f47 s46 s47 q47 vbn vdd vss vernier_stage
X48 f47 f48 s47 s48 q48 vbn vdd vss vernier_stage
X49 f48 f49 s48 s49 q49 vbn vdd vss vernier_stage
X50 f49 f50 s49 s50 q50 vbn vdd vss vernier_stage
X51 f50 f51 s50 s51 q51 vbn vdd vss vernier_stage
X52 f51 f52 s51 s52 q52 vbn vdd vss vernier_stage
X53 f52 f53 s52 s53 q53 vbn vdd vss vernier_stage
X54 f53 f54 s53 s54 q54 vbn vdd vss vernier_stage
X55 f54 f55 s54 s55 q55 vbn vdd vss vernier_stage
X56 f55 f56 s55 s56 q56 vbn vdd vss vernier_stage
X57 f56 f57 s56 s57 q57 vbn vdd vss vernier_stage
X58 f57 f58 s57 s58 q58 vbn vdd vss vernier_stage
X59 f58 f59 s58 s59 q59 vbn vdd vss vernier_stage
X60 f59 f60 s59 s60 q60 vbn vdd vss vernier_stage
X61 f60 f61 s60 s61 q61 vbn vdd vss vernier_stage
X62 f61 f62 s61 s62 q62 vbn vdd vss vernier_stage
X63 f62 f63 s62 s63 q63 vbn vdd vss vernier_stage
X64 f63 f64 s63 s64 q64 vbn vdd vss vernier_stage
XD65 f64 fend s64 send qdummy65 vbn vdd vss vernier_stage

* DONE
XPD1 doneb fend vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPD2 doneb send vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XND1 doneb fend nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XND2 nd send vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPD3 done doneb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3 done doneb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN DECOUPLING
* About 15 pF under each quarter of the array ties vbn to the local vss while
* the race current moves it. With the rails estimated as fed from one end,
* vbn moved 11 mV gate to source without it and 5 mV with it.
XDC1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=45
XDC2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=45
XDC3 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=45
XDC4 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=45
.ends vernier_chain

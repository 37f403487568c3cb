pukeko-watch latch array: decision offsets of 64 tap-buffer and latch pairs
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp

* LATCH CELL
* Element, tap buffer and latch are taken from inside vernier_chain, since the chain has no port
* that sets one latch's skew. They vanish from the netlist once the chain is extracted, and this
* array then needs cells of its own from the drawn chain.
.subckt latch_cell edge_f edge_s q vbn vdd vss
rf edge_f f_in 50
rs edge_s s_in 50
xdf f_in f vbn vdd vss fast_element
xds s_in s vbn vdd vss slow_element
xnf f f_next vbn vdd vss fast_element
xns s s_next vbn vdd vss slow_element
xtf f tf vdd vss tap_buffer
xts s ts vdd vss tap_buffer
xl tf ts q vdd vss nand_latch
xq q q_load vdd vss tap_buffer
.ends latch_cell

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
xsource ibias vdd bench_bias
xbias ibias vbn vbpd vdd 0 bias_mirror

* EDGES AND CELLS
vfast edge_f 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
vslow1 edge_s1 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell1 edge_f edge_s1 q1 vbn vdd 0 latch_cell
vslow2 edge_s2 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell2 edge_f edge_s2 q2 vbn vdd 0 latch_cell
vslow3 edge_s3 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell3 edge_f edge_s3 q3 vbn vdd 0 latch_cell
vslow4 edge_s4 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell4 edge_f edge_s4 q4 vbn vdd 0 latch_cell
vslow5 edge_s5 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell5 edge_f edge_s5 q5 vbn vdd 0 latch_cell
vslow6 edge_s6 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell6 edge_f edge_s6 q6 vbn vdd 0 latch_cell
vslow7 edge_s7 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell7 edge_f edge_s7 q7 vbn vdd 0 latch_cell
vslow8 edge_s8 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell8 edge_f edge_s8 q8 vbn vdd 0 latch_cell
vslow9 edge_s9 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell9 edge_f edge_s9 q9 vbn vdd 0 latch_cell
vslow10 edge_s10 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell10 edge_f edge_s10 q10 vbn vdd 0 latch_cell
vslow11 edge_s11 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell11 edge_f edge_s11 q11 vbn vdd 0 latch_cell
vslow12 edge_s12 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell12 edge_f edge_s12 q12 vbn vdd 0 latch_cell
vslow13 edge_s13 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell13 edge_f edge_s13 q13 vbn vdd 0 latch_cell
vslow14 edge_s14 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell14 edge_f edge_s14 q14 vbn vdd 0 latch_cell
vslow15 edge_s15 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell15 edge_f edge_s15 q15 vbn vdd 0 latch_cell
vslow16 edge_s16 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell16 edge_f edge_s16 q16 vbn vdd 0 latch_cell
vslow17 edge_s17 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell17 edge_f edge_s17 q17 vbn vdd 0 latch_cell
vslow18 edge_s18 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell18 edge_f edge_s18 q18 vbn vdd 0 latch_cell
vslow19 edge_s19 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell19 edge_f edge_s19 q19 vbn vdd 0 latch_cell
vslow20 edge_s20 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell20 edge_f edge_s20 q20 vbn vdd 0 latch_cell
vslow21 edge_s21 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell21 edge_f edge_s21 q21 vbn vdd 0 latch_cell
vslow22 edge_s22 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell22 edge_f edge_s22 q22 vbn vdd 0 latch_cell
vslow23 edge_s23 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell23 edge_f edge_s23 q23 vbn vdd 0 latch_cell
vslow24 edge_s24 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell24 edge_f edge_s24 q24 vbn vdd 0 latch_cell
vslow25 edge_s25 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell25 edge_f edge_s25 q25 vbn vdd 0 latch_cell
vslow26 edge_s26 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell26 edge_f edge_s26 q26 vbn vdd 0 latch_cell
vslow27 edge_s27 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell27 edge_f edge_s27 q27 vbn vdd 0 latch_cell
vslow28 edge_s28 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell28 edge_f edge_s28 q28 vbn vdd 0 latch_cell
vslow29 edge_s29 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell29 edge_f edge_s29 q29 vbn vdd 0 latch_cell
vslow30 edge_s30 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell30 edge_f edge_s30 q30 vbn vdd 0 latch_cell
vslow31 edge_s31 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell31 edge_f edge_s31 q31 vbn vdd 0 latch_cell
vslow32 edge_s32 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell32 edge_f edge_s32 q32 vbn vdd 0 latch_cell
vslow33 edge_s33 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell33 edge_f edge_s33 q33 vbn vdd 0 latch_cell
vslow34 edge_s34 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell34 edge_f edge_s34 q34 vbn vdd 0 latch_cell
vslow35 edge_s35 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell35 edge_f edge_s35 q35 vbn vdd 0 latch_cell
vslow36 edge_s36 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell36 edge_f edge_s36 q36 vbn vdd 0 latch_cell
vslow37 edge_s37 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell37 edge_f edge_s37 q37 vbn vdd 0 latch_cell
vslow38 edge_s38 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell38 edge_f edge_s38 q38 vbn vdd 0 latch_cell
vslow39 edge_s39 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell39 edge_f edge_s39 q39 vbn vdd 0 latch_cell
vslow40 edge_s40 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell40 edge_f edge_s40 q40 vbn vdd 0 latch_cell
vslow41 edge_s41 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell41 edge_f edge_s41 q41 vbn vdd 0 latch_cell
vslow42 edge_s42 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell42 edge_f edge_s42 q42 vbn vdd 0 latch_cell
vslow43 edge_s43 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell43 edge_f edge_s43 q43 vbn vdd 0 latch_cell
vslow44 edge_s44 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell44 edge_f edge_s44 q44 vbn vdd 0 latch_cell
vslow45 edge_s45 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell45 edge_f edge_s45 q45 vbn vdd 0 latch_cell
vslow46 edge_s46 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell46 edge_f edge_s46 q46 vbn vdd 0 latch_cell
vslow47 edge_s47 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell47 edge_f edge_s47 q47 vbn vdd 0 latch_cell
vslow48 edge_s48 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell48 edge_f edge_s48 q48 vbn vdd 0 latch_cell
vslow49 edge_s49 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell49 edge_f edge_s49 q49 vbn vdd 0 latch_cell
vslow50 edge_s50 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell50 edge_f edge_s50 q50 vbn vdd 0 latch_cell
vslow51 edge_s51 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell51 edge_f edge_s51 q51 vbn vdd 0 latch_cell
vslow52 edge_s52 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell52 edge_f edge_s52 q52 vbn vdd 0 latch_cell
vslow53 edge_s53 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell53 edge_f edge_s53 q53 vbn vdd 0 latch_cell
vslow54 edge_s54 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell54 edge_f edge_s54 q54 vbn vdd 0 latch_cell
vslow55 edge_s55 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell55 edge_f edge_s55 q55 vbn vdd 0 latch_cell
vslow56 edge_s56 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell56 edge_f edge_s56 q56 vbn vdd 0 latch_cell
vslow57 edge_s57 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell57 edge_f edge_s57 q57 vbn vdd 0 latch_cell
vslow58 edge_s58 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell58 edge_f edge_s58 q58 vbn vdd 0 latch_cell
vslow59 edge_s59 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell59 edge_f edge_s59 q59 vbn vdd 0 latch_cell
vslow60 edge_s60 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell60 edge_f edge_s60 q60 vbn vdd 0 latch_cell
vslow61 edge_s61 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell61 edge_f edge_s61 q61 vbn vdd 0 latch_cell
vslow62 edge_s62 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell62 edge_f edge_s62 q62 vbn vdd 0 latch_cell
vslow63 edge_s63 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell63 edge_f edge_s63 q63 vbn vdd 0 latch_cell
vslow64 edge_s64 0 pulse(0 {vdd} @EDGE_AT@ 50p 50p 5n 10n)
xcell64 edge_f edge_s64 q64 vbn vdd 0 latch_cell
.end

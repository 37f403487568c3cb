pukeko-watch latch array: decision offsets of 64 tap-buffer and latch pairs
.include @HEADER@
.include @NETLIST@
@PARTS@
.include @ROOT@/benches/fixture.sp

* LATCH CELL
* Element, tap buffer and latch are the chain's own cells, since the chain has no port that sets
* one latch's skew. The extracted chain is flat, so they then come from the cells' schematics
* without the drawn stage's wiring.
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

* Each transient's operating point skips direct Newton. It fails on this array at every corner and costs
* 100 iterations, and gmin stepping then starts afresh and finds the same point.
.options noopiter

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
xsource ibias vdd bench_bias
xbias ibias vbn vbpd vdd 0 bias_mirror

* EDGES AND CELLS
* The edges are 50 ps ramps drawn by B sources, which set no breakpoints. Pulse sources at the 64
* skews of a search step would cut the time step at each of their edges and make every transient
* about seven times longer. Each slow edge lags the fast one by the voltage on its skew node, in ps,
* which the search sets with alter.
.param edge_at=@EDGE_AT@ ramp=50p
bfast edge_f 0 v = {vdd} * min(max((time - {edge_at}) / {ramp}, 0), 1)
vslow1 skew1 0 0
bslow1 edge_s1 0 v = {vdd} * min(max((time - {edge_at} - v(skew1) * 1e-12) / {ramp}, 0), 1)
xcell1 edge_f edge_s1 q1 vbn vdd 0 latch_cell
.save v(xcell1.f) v(xcell1.s) v(q1)
vslow2 skew2 0 0
bslow2 edge_s2 0 v = {vdd} * min(max((time - {edge_at} - v(skew2) * 1e-12) / {ramp}, 0), 1)
xcell2 edge_f edge_s2 q2 vbn vdd 0 latch_cell
.save v(xcell2.f) v(xcell2.s) v(q2)
vslow3 skew3 0 0
bslow3 edge_s3 0 v = {vdd} * min(max((time - {edge_at} - v(skew3) * 1e-12) / {ramp}, 0), 1)
xcell3 edge_f edge_s3 q3 vbn vdd 0 latch_cell
.save v(xcell3.f) v(xcell3.s) v(q3)
vslow4 skew4 0 0
bslow4 edge_s4 0 v = {vdd} * min(max((time - {edge_at} - v(skew4) * 1e-12) / {ramp}, 0), 1)
xcell4 edge_f edge_s4 q4 vbn vdd 0 latch_cell
.save v(xcell4.f) v(xcell4.s) v(q4)
vslow5 skew5 0 0
bslow5 edge_s5 0 v = {vdd} * min(max((time - {edge_at} - v(skew5) * 1e-12) / {ramp}, 0), 1)
xcell5 edge_f edge_s5 q5 vbn vdd 0 latch_cell
.save v(xcell5.f) v(xcell5.s) v(q5)
vslow6 skew6 0 0
bslow6 edge_s6 0 v = {vdd} * min(max((time - {edge_at} - v(skew6) * 1e-12) / {ramp}, 0), 1)
xcell6 edge_f edge_s6 q6 vbn vdd 0 latch_cell
.save v(xcell6.f) v(xcell6.s) v(q6)
vslow7 skew7 0 0
bslow7 edge_s7 0 v = {vdd} * min(max((time - {edge_at} - v(skew7) * 1e-12) / {ramp}, 0), 1)
xcell7 edge_f edge_s7 q7 vbn vdd 0 latch_cell
.save v(xcell7.f) v(xcell7.s) v(q7)
vslow8 skew8 0 0
bslow8 edge_s8 0 v = {vdd} * min(max((time - {edge_at} - v(skew8) * 1e-12) / {ramp}, 0), 1)
xcell8 edge_f edge_s8 q8 vbn vdd 0 latch_cell
.save v(xcell8.f) v(xcell8.s) v(q8)
vslow9 skew9 0 0
bslow9 edge_s9 0 v = {vdd} * min(max((time - {edge_at} - v(skew9) * 1e-12) / {ramp}, 0), 1)
xcell9 edge_f edge_s9 q9 vbn vdd 0 latch_cell
.save v(xcell9.f) v(xcell9.s) v(q9)
vslow10 skew10 0 0
bslow10 edge_s10 0 v = {vdd} * min(max((time - {edge_at} - v(skew10) * 1e-12) / {ramp}, 0), 1)
xcell10 edge_f edge_s10 q10 vbn vdd 0 latch_cell
.save v(xcell10.f) v(xcell10.s) v(q10)
vslow11 skew11 0 0
bslow11 edge_s11 0 v = {vdd} * min(max((time - {edge_at} - v(skew11) * 1e-12) / {ramp}, 0), 1)
xcell11 edge_f edge_s11 q11 vbn vdd 0 latch_cell
.save v(xcell11.f) v(xcell11.s) v(q11)
vslow12 skew12 0 0
bslow12 edge_s12 0 v = {vdd} * min(max((time - {edge_at} - v(skew12) * 1e-12) / {ramp}, 0), 1)
xcell12 edge_f edge_s12 q12 vbn vdd 0 latch_cell
.save v(xcell12.f) v(xcell12.s) v(q12)
vslow13 skew13 0 0
bslow13 edge_s13 0 v = {vdd} * min(max((time - {edge_at} - v(skew13) * 1e-12) / {ramp}, 0), 1)
xcell13 edge_f edge_s13 q13 vbn vdd 0 latch_cell
.save v(xcell13.f) v(xcell13.s) v(q13)
vslow14 skew14 0 0
bslow14 edge_s14 0 v = {vdd} * min(max((time - {edge_at} - v(skew14) * 1e-12) / {ramp}, 0), 1)
xcell14 edge_f edge_s14 q14 vbn vdd 0 latch_cell
.save v(xcell14.f) v(xcell14.s) v(q14)
vslow15 skew15 0 0
bslow15 edge_s15 0 v = {vdd} * min(max((time - {edge_at} - v(skew15) * 1e-12) / {ramp}, 0), 1)
xcell15 edge_f edge_s15 q15 vbn vdd 0 latch_cell
.save v(xcell15.f) v(xcell15.s) v(q15)
vslow16 skew16 0 0
bslow16 edge_s16 0 v = {vdd} * min(max((time - {edge_at} - v(skew16) * 1e-12) / {ramp}, 0), 1)
xcell16 edge_f edge_s16 q16 vbn vdd 0 latch_cell
.save v(xcell16.f) v(xcell16.s) v(q16)
vslow17 skew17 0 0
bslow17 edge_s17 0 v = {vdd} * min(max((time - {edge_at} - v(skew17) * 1e-12) / {ramp}, 0), 1)
xcell17 edge_f edge_s17 q17 vbn vdd 0 latch_cell
.save v(xcell17.f) v(xcell17.s) v(q17)
vslow18 skew18 0 0
bslow18 edge_s18 0 v = {vdd} * min(max((time - {edge_at} - v(skew18) * 1e-12) / {ramp}, 0), 1)
xcell18 edge_f edge_s18 q18 vbn vdd 0 latch_cell
.save v(xcell18.f) v(xcell18.s) v(q18)
vslow19 skew19 0 0
bslow19 edge_s19 0 v = {vdd} * min(max((time - {edge_at} - v(skew19) * 1e-12) / {ramp}, 0), 1)
xcell19 edge_f edge_s19 q19 vbn vdd 0 latch_cell
.save v(xcell19.f) v(xcell19.s) v(q19)
vslow20 skew20 0 0
bslow20 edge_s20 0 v = {vdd} * min(max((time - {edge_at} - v(skew20) * 1e-12) / {ramp}, 0), 1)
xcell20 edge_f edge_s20 q20 vbn vdd 0 latch_cell
.save v(xcell20.f) v(xcell20.s) v(q20)
vslow21 skew21 0 0
bslow21 edge_s21 0 v = {vdd} * min(max((time - {edge_at} - v(skew21) * 1e-12) / {ramp}, 0), 1)
xcell21 edge_f edge_s21 q21 vbn vdd 0 latch_cell
.save v(xcell21.f) v(xcell21.s) v(q21)
vslow22 skew22 0 0
bslow22 edge_s22 0 v = {vdd} * min(max((time - {edge_at} - v(skew22) * 1e-12) / {ramp}, 0), 1)
xcell22 edge_f edge_s22 q22 vbn vdd 0 latch_cell
.save v(xcell22.f) v(xcell22.s) v(q22)
vslow23 skew23 0 0
bslow23 edge_s23 0 v = {vdd} * min(max((time - {edge_at} - v(skew23) * 1e-12) / {ramp}, 0), 1)
xcell23 edge_f edge_s23 q23 vbn vdd 0 latch_cell
.save v(xcell23.f) v(xcell23.s) v(q23)
vslow24 skew24 0 0
bslow24 edge_s24 0 v = {vdd} * min(max((time - {edge_at} - v(skew24) * 1e-12) / {ramp}, 0), 1)
xcell24 edge_f edge_s24 q24 vbn vdd 0 latch_cell
.save v(xcell24.f) v(xcell24.s) v(q24)
vslow25 skew25 0 0
bslow25 edge_s25 0 v = {vdd} * min(max((time - {edge_at} - v(skew25) * 1e-12) / {ramp}, 0), 1)
xcell25 edge_f edge_s25 q25 vbn vdd 0 latch_cell
.save v(xcell25.f) v(xcell25.s) v(q25)
vslow26 skew26 0 0
bslow26 edge_s26 0 v = {vdd} * min(max((time - {edge_at} - v(skew26) * 1e-12) / {ramp}, 0), 1)
xcell26 edge_f edge_s26 q26 vbn vdd 0 latch_cell
.save v(xcell26.f) v(xcell26.s) v(q26)
vslow27 skew27 0 0
bslow27 edge_s27 0 v = {vdd} * min(max((time - {edge_at} - v(skew27) * 1e-12) / {ramp}, 0), 1)
xcell27 edge_f edge_s27 q27 vbn vdd 0 latch_cell
.save v(xcell27.f) v(xcell27.s) v(q27)
vslow28 skew28 0 0
bslow28 edge_s28 0 v = {vdd} * min(max((time - {edge_at} - v(skew28) * 1e-12) / {ramp}, 0), 1)
xcell28 edge_f edge_s28 q28 vbn vdd 0 latch_cell
.save v(xcell28.f) v(xcell28.s) v(q28)
vslow29 skew29 0 0
bslow29 edge_s29 0 v = {vdd} * min(max((time - {edge_at} - v(skew29) * 1e-12) / {ramp}, 0), 1)
xcell29 edge_f edge_s29 q29 vbn vdd 0 latch_cell
.save v(xcell29.f) v(xcell29.s) v(q29)
vslow30 skew30 0 0
bslow30 edge_s30 0 v = {vdd} * min(max((time - {edge_at} - v(skew30) * 1e-12) / {ramp}, 0), 1)
xcell30 edge_f edge_s30 q30 vbn vdd 0 latch_cell
.save v(xcell30.f) v(xcell30.s) v(q30)
vslow31 skew31 0 0
bslow31 edge_s31 0 v = {vdd} * min(max((time - {edge_at} - v(skew31) * 1e-12) / {ramp}, 0), 1)
xcell31 edge_f edge_s31 q31 vbn vdd 0 latch_cell
.save v(xcell31.f) v(xcell31.s) v(q31)
vslow32 skew32 0 0
bslow32 edge_s32 0 v = {vdd} * min(max((time - {edge_at} - v(skew32) * 1e-12) / {ramp}, 0), 1)
xcell32 edge_f edge_s32 q32 vbn vdd 0 latch_cell
.save v(xcell32.f) v(xcell32.s) v(q32)
vslow33 skew33 0 0
bslow33 edge_s33 0 v = {vdd} * min(max((time - {edge_at} - v(skew33) * 1e-12) / {ramp}, 0), 1)
xcell33 edge_f edge_s33 q33 vbn vdd 0 latch_cell
.save v(xcell33.f) v(xcell33.s) v(q33)
vslow34 skew34 0 0
bslow34 edge_s34 0 v = {vdd} * min(max((time - {edge_at} - v(skew34) * 1e-12) / {ramp}, 0), 1)
xcell34 edge_f edge_s34 q34 vbn vdd 0 latch_cell
.save v(xcell34.f) v(xcell34.s) v(q34)
vslow35 skew35 0 0
bslow35 edge_s35 0 v = {vdd} * min(max((time - {edge_at} - v(skew35) * 1e-12) / {ramp}, 0), 1)
xcell35 edge_f edge_s35 q35 vbn vdd 0 latch_cell
.save v(xcell35.f) v(xcell35.s) v(q35)
vslow36 skew36 0 0
bslow36 edge_s36 0 v = {vdd} * min(max((time - {edge_at} - v(skew36) * 1e-12) / {ramp}, 0), 1)
xcell36 edge_f edge_s36 q36 vbn vdd 0 latch_cell
.save v(xcell36.f) v(xcell36.s) v(q36)
vslow37 skew37 0 0
bslow37 edge_s37 0 v = {vdd} * min(max((time - {edge_at} - v(skew37) * 1e-12) / {ramp}, 0), 1)
xcell37 edge_f edge_s37 q37 vbn vdd 0 latch_cell
.save v(xcell37.f) v(xcell37.s) v(q37)
vslow38 skew38 0 0
bslow38 edge_s38 0 v = {vdd} * min(max((time - {edge_at} - v(skew38) * 1e-12) / {ramp}, 0), 1)
xcell38 edge_f edge_s38 q38 vbn vdd 0 latch_cell
.save v(xcell38.f) v(xcell38.s) v(q38)
vslow39 skew39 0 0
bslow39 edge_s39 0 v = {vdd} * min(max((time - {edge_at} - v(skew39) * 1e-12) / {ramp}, 0), 1)
xcell39 edge_f edge_s39 q39 vbn vdd 0 latch_cell
.save v(xcell39.f) v(xcell39.s) v(q39)
vslow40 skew40 0 0
bslow40 edge_s40 0 v = {vdd} * min(max((time - {edge_at} - v(skew40) * 1e-12) / {ramp}, 0), 1)
xcell40 edge_f edge_s40 q40 vbn vdd 0 latch_cell
.save v(xcell40.f) v(xcell40.s) v(q40)
vslow41 skew41 0 0
bslow41 edge_s41 0 v = {vdd} * min(max((time - {edge_at} - v(skew41) * 1e-12) / {ramp}, 0), 1)
xcell41 edge_f edge_s41 q41 vbn vdd 0 latch_cell
.save v(xcell41.f) v(xcell41.s) v(q41)
vslow42 skew42 0 0
bslow42 edge_s42 0 v = {vdd} * min(max((time - {edge_at} - v(skew42) * 1e-12) / {ramp}, 0), 1)
xcell42 edge_f edge_s42 q42 vbn vdd 0 latch_cell
.save v(xcell42.f) v(xcell42.s) v(q42)
vslow43 skew43 0 0
bslow43 edge_s43 0 v = {vdd} * min(max((time - {edge_at} - v(skew43) * 1e-12) / {ramp}, 0), 1)
xcell43 edge_f edge_s43 q43 vbn vdd 0 latch_cell
.save v(xcell43.f) v(xcell43.s) v(q43)
vslow44 skew44 0 0
bslow44 edge_s44 0 v = {vdd} * min(max((time - {edge_at} - v(skew44) * 1e-12) / {ramp}, 0), 1)
xcell44 edge_f edge_s44 q44 vbn vdd 0 latch_cell
.save v(xcell44.f) v(xcell44.s) v(q44)
vslow45 skew45 0 0
bslow45 edge_s45 0 v = {vdd} * min(max((time - {edge_at} - v(skew45) * 1e-12) / {ramp}, 0), 1)
xcell45 edge_f edge_s45 q45 vbn vdd 0 latch_cell
.save v(xcell45.f) v(xcell45.s) v(q45)
vslow46 skew46 0 0
bslow46 edge_s46 0 v = {vdd} * min(max((time - {edge_at} - v(skew46) * 1e-12) / {ramp}, 0), 1)
xcell46 edge_f edge_s46 q46 vbn vdd 0 latch_cell
.save v(xcell46.f) v(xcell46.s) v(q46)
vslow47 skew47 0 0
bslow47 edge_s47 0 v = {vdd} * min(max((time - {edge_at} - v(skew47) * 1e-12) / {ramp}, 0), 1)
xcell47 edge_f edge_s47 q47 vbn vdd 0 latch_cell
.save v(xcell47.f) v(xcell47.s) v(q47)
vslow48 skew48 0 0
bslow48 edge_s48 0 v = {vdd} * min(max((time - {edge_at} - v(skew48) * 1e-12) / {ramp}, 0), 1)
xcell48 edge_f edge_s48 q48 vbn vdd 0 latch_cell
.save v(xcell48.f) v(xcell48.s) v(q48)
vslow49 skew49 0 0
bslow49 edge_s49 0 v = {vdd} * min(max((time - {edge_at} - v(skew49) * 1e-12) / {ramp}, 0), 1)
xcell49 edge_f edge_s49 q49 vbn vdd 0 latch_cell
.save v(xcell49.f) v(xcell49.s) v(q49)
vslow50 skew50 0 0
bslow50 edge_s50 0 v = {vdd} * min(max((time - {edge_at} - v(skew50) * 1e-12) / {ramp}, 0), 1)
xcell50 edge_f edge_s50 q50 vbn vdd 0 latch_cell
.save v(xcell50.f) v(xcell50.s) v(q50)
vslow51 skew51 0 0
bslow51 edge_s51 0 v = {vdd} * min(max((time - {edge_at} - v(skew51) * 1e-12) / {ramp}, 0), 1)
xcell51 edge_f edge_s51 q51 vbn vdd 0 latch_cell
.save v(xcell51.f) v(xcell51.s) v(q51)
vslow52 skew52 0 0
bslow52 edge_s52 0 v = {vdd} * min(max((time - {edge_at} - v(skew52) * 1e-12) / {ramp}, 0), 1)
xcell52 edge_f edge_s52 q52 vbn vdd 0 latch_cell
.save v(xcell52.f) v(xcell52.s) v(q52)
vslow53 skew53 0 0
bslow53 edge_s53 0 v = {vdd} * min(max((time - {edge_at} - v(skew53) * 1e-12) / {ramp}, 0), 1)
xcell53 edge_f edge_s53 q53 vbn vdd 0 latch_cell
.save v(xcell53.f) v(xcell53.s) v(q53)
vslow54 skew54 0 0
bslow54 edge_s54 0 v = {vdd} * min(max((time - {edge_at} - v(skew54) * 1e-12) / {ramp}, 0), 1)
xcell54 edge_f edge_s54 q54 vbn vdd 0 latch_cell
.save v(xcell54.f) v(xcell54.s) v(q54)
vslow55 skew55 0 0
bslow55 edge_s55 0 v = {vdd} * min(max((time - {edge_at} - v(skew55) * 1e-12) / {ramp}, 0), 1)
xcell55 edge_f edge_s55 q55 vbn vdd 0 latch_cell
.save v(xcell55.f) v(xcell55.s) v(q55)
vslow56 skew56 0 0
bslow56 edge_s56 0 v = {vdd} * min(max((time - {edge_at} - v(skew56) * 1e-12) / {ramp}, 0), 1)
xcell56 edge_f edge_s56 q56 vbn vdd 0 latch_cell
.save v(xcell56.f) v(xcell56.s) v(q56)
vslow57 skew57 0 0
bslow57 edge_s57 0 v = {vdd} * min(max((time - {edge_at} - v(skew57) * 1e-12) / {ramp}, 0), 1)
xcell57 edge_f edge_s57 q57 vbn vdd 0 latch_cell
.save v(xcell57.f) v(xcell57.s) v(q57)
vslow58 skew58 0 0
bslow58 edge_s58 0 v = {vdd} * min(max((time - {edge_at} - v(skew58) * 1e-12) / {ramp}, 0), 1)
xcell58 edge_f edge_s58 q58 vbn vdd 0 latch_cell
.save v(xcell58.f) v(xcell58.s) v(q58)
vslow59 skew59 0 0
bslow59 edge_s59 0 v = {vdd} * min(max((time - {edge_at} - v(skew59) * 1e-12) / {ramp}, 0), 1)
xcell59 edge_f edge_s59 q59 vbn vdd 0 latch_cell
.save v(xcell59.f) v(xcell59.s) v(q59)
vslow60 skew60 0 0
bslow60 edge_s60 0 v = {vdd} * min(max((time - {edge_at} - v(skew60) * 1e-12) / {ramp}, 0), 1)
xcell60 edge_f edge_s60 q60 vbn vdd 0 latch_cell
.save v(xcell60.f) v(xcell60.s) v(q60)
vslow61 skew61 0 0
bslow61 edge_s61 0 v = {vdd} * min(max((time - {edge_at} - v(skew61) * 1e-12) / {ramp}, 0), 1)
xcell61 edge_f edge_s61 q61 vbn vdd 0 latch_cell
.save v(xcell61.f) v(xcell61.s) v(q61)
vslow62 skew62 0 0
bslow62 edge_s62 0 v = {vdd} * min(max((time - {edge_at} - v(skew62) * 1e-12) / {ramp}, 0), 1)
xcell62 edge_f edge_s62 q62 vbn vdd 0 latch_cell
.save v(xcell62.f) v(xcell62.s) v(q62)
vslow63 skew63 0 0
bslow63 edge_s63 0 v = {vdd} * min(max((time - {edge_at} - v(skew63) * 1e-12) / {ramp}, 0), 1)
xcell63 edge_f edge_s63 q63 vbn vdd 0 latch_cell
.save v(xcell63.f) v(xcell63.s) v(q63)
vslow64 skew64 0 0
bslow64 edge_s64 0 v = {vdd} * min(max((time - {edge_at} - v(skew64) * 1e-12) / {ramp}, 0), 1)
xcell64 edge_f edge_s64 q64 vbn vdd 0 latch_cell
.save v(xcell64.f) v(xcell64.s) v(q64)
.end

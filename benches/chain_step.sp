pukeko-watch chain step check: LSB and a code transition at the benches' largest steps against a 1 ps step

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
xsource ibias vdd bench_bias
xbias ibias vbn vbpd vdd 0 bias_mirror

* RACE EDGE
* One edge through 50 ohm into two kit buffers, so the chain inputs are equal
vedge edge_s 0 pulse(0 {vdd} 0.5n 100p 100p 20n 40n)
redge edge_s edge 50
xbf edge 0 0 vdd vdd fin sky130_fd_sc_hd__buf_2
xbs edge 0 0 vdd vdd sin sky130_fd_sc_hd__buf_2
xchain fin sin q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done vbn vdd 0 vernier_chain

* q LOADS
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done 0 vdl 0 bench_loads

.csparam supply={vdd}
.control
save v(xchain.f0) v(xchain.s0) v(xchain.f32) v(xchain.s32) v(xchain.f56) v(xchain.s56)
let half = supply/2

* REFERENCE
tran 1p 11n 0 1p
meas tran tf0 when v(xchain.f0)=half rise=1
meas tran ts0 when v(xchain.s0)=half rise=1
meas tran tf32 when v(xchain.f32)=half rise=1
meas tran ts32 when v(xchain.s32)=half rise=1
meas tran tf56 when v(xchain.f56)=half rise=1
meas tran ts56 when v(xchain.s56)=half rise=1
setplot const
let reference_lsb = ((tran.ts56 - tran.ts0) - (tran.tf56 - tran.tf0))/56
let reference_skew = tran.tf32 - tran.ts32
reset

* CHAIN BENCH SETTING
option reltol=1e-4
tran 10p 11n 0 100p
meas tran tf0 when v(xchain.f0)=half rise=1
meas tran ts0 when v(xchain.s0)=half rise=1
meas tran tf32 when v(xchain.f32)=half rise=1
meas tran ts32 when v(xchain.s32)=half rise=1
meas tran tf56 when v(xchain.f56)=half rise=1
meas tran ts56 when v(xchain.s56)=half rise=1
setplot const
let chain_lsb = ((tran.ts56 - tran.ts0) - (tran.tf56 - tran.tf0))/56
let chain_skew = tran.tf32 - tran.ts32

reset

* COMPOSED BENCH SETTING
option reltol=1e-3
tran 1p 11n 0 10p
meas tran tf0 when v(xchain.f0)=half rise=1
meas tran ts0 when v(xchain.s0)=half rise=1
meas tran tf32 when v(xchain.f32)=half rise=1
meas tran ts32 when v(xchain.s32)=half rise=1
meas tran tf56 when v(xchain.f56)=half rise=1
meas tran ts56 when v(xchain.s56)=half rise=1
setplot const
let composed_lsb = ((tran.ts56 - tran.ts0) - (tran.tf56 - tran.tf0))/56
let composed_skew = tran.tf32 - tran.ts32

* The skew between the two edges at stage 32 times the code transition there
let lsb_ps = reference_lsb*1e12
let chain_lsb_error_pct = (chain_lsb - reference_lsb)/reference_lsb*100
let chain_transition_error_pct = (chain_skew - reference_skew)/reference_lsb*100
let composed_lsb_error_pct = (composed_lsb - reference_lsb)/reference_lsb*100
let composed_transition_error_pct = (composed_skew - reference_skew)/reference_lsb*100
echo "lsb_ps = $&lsb_ps"
echo "chain_lsb_error_pct = $&chain_lsb_error_pct"
echo "chain_transition_error_pct = $&chain_transition_error_pct"
echo "composed_lsb_error_pct = $&composed_lsb_error_pct"
echo "composed_transition_error_pct = $&composed_transition_error_pct"
.endc

.include fixture.sp
.include ../cells/bias_mirror.spice
.include ../cells/vernier_chain.spice
.end

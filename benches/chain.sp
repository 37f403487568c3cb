pukeko-watch chain: Vernier chain and latches alone over one slot

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
xsource ibias vdd bench_bias
xbias ibias vbn vbpd vdd 0 bias_mirror

* SOLVER
* Against a 1 ps step at tt, reltol 1e-4 holds the skews of stages 0 to 56
* within 1 % of an LSB (1.6 % at stage 64), where the default left them up
* to 18 % off.
.options reltol=1e-4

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
save v(xchain.f0) v(xchain.s0) v(xchain.f56) v(xchain.s56) v(done) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63) v(q64)
tran 10p 16n 0 100p

* MEAN LSB
* Taken between stage 0 and stage 56 on both chains, before the crossing's neighbours could matter
let half = supply/2
meas tran tf0 when v(xchain.f0)=half rise=1
meas tran ts0 when v(xchain.s0)=half rise=1
meas tran tf56 when v(xchain.f56)=half rise=1
meas tran ts56 when v(xchain.s56)=half rise=1
meas tran tdone when v(done)=half rise=1
let lsb_ps = ((ts56 - ts0) - (tf56 - tf0))/56*1e12
let fast_ps = (tf56 - tf0)/56*1e12
let done_ns = tdone*1e9
echo "lsb_ps = $&lsb_ps"
echo "fast_element_ps = $&fast_ps"
echo "done_ns = $&done_ns"

* CODE
let k = 1
let code = 64
let found = 0
while k <= 64
  let level = v(q{$&k})[length(time)-1]
  if found = 0
    if level gt half
      let code = k - 1
      let found = 1
    end
  end
  let k = k + 1
end
echo "code = $&code"
.endc

.include fixture.sp
.include ../cells/bias_mirror.spice
.include ../cells/vernier_chain.spice
.end

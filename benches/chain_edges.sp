pukeko-watch chain run: vernier_chain alone from sharp edges at one input skew
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
xsource ibias vdd bench_bias current=@BIAS@

* IDLE FRONT END
* The front end sits idle here. It is kept, in the detector's order, because it loads vbn and vbpd
* as in the detector and because a mismatch sample then draws the same devices for the chain.
vedge edge 0 0
vfire fire_s 0 0
rfire fire_s fire_a 50
xbfire fire_a 0 0 vdl vdl fire sky130_fd_sc_hd__buf_2
xbref1 0 0 0 vdl vdl ref1 sky130_fd_sc_hd__buf_2
xbref2 0 0 0 vdl vdl ref2 sky130_fd_sc_hd__buf_2
xbias ibias vbn vbpd vdd 0 bias_mirror
xgate edge fire gated vdd 0 edge_gate
xdrv1 gated l1_out l1_in fin_l1 vbn vbpd vdd 0 line_driver
xdrv2 gated l2_out l2_in fin_l2 vbn vbpd vdd 0 line_driver
xref1 l1_out ref1 vdd 0 ref_switch
xref2 l2_out ref2 vdd 0 ref_switch
xline1 l1_out l1_in bench_line
xline2 l2_out l2_in bench_line
cload1 fin_l1 0 5f
cload2 fin_l2 0 5f

* CHAIN
xchain fin sin q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done vbn vdd 0 vernier_chain
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated vdl 0 bench_loads

* IDLE STATE
* Newton starts from every chain node's level with both inputs low. From 0 V, KLU kept the pivot
* order of its first factorisation, and no method found the operating point in some mismatch draws.
@NODESET@

* INPUT EDGES
* Kit buffers from sources through 50 ohm. The ammeters read the charge that the chain inputs take.
vfast fast_s 0 pulse(0 {vdd} @FAST_AT@ 100p 100p 40n 80n)
rfast fast_s fast_a 50
xbfast fast_a 0 0 vdl vdl fast_b sky130_fd_sc_hd__buf_1
vinf fast_b fin 0
vslow slow_s 0 pulse(0 {vdd} @SLOW_AT@ 100p 100p 40n 80n)
rslow slow_s slow_a 50
xbslow slow_a 0 0 vdl vdl slow_b sky130_fd_sc_hd__buf_1
vins slow_b sin 0

.control
save v(fin) v(sin) v(done) i(vinf) i(vins)
foreach node @FAST_NODES@ @SLOW_NODES@
  save v($node)
end
* The run ends once done has risen, since the chain is quiet after that.
stop when v(done) > @DONE_LEVEL@
echo state chain
tran @PRINT_STEP@ @STOP@ 0 @LARGEST_STEP@
meas tran fin when v(fin)=@HALF@ rise=1
meas tran sin when v(sin)=@HALF@ rise=1
meas tran done_at when v(done)=@HALF@ rise=1
meas tran charge_fin integ i(vinf) from=@FAST_AT@ to=@FAST_TO@
meas tran charge_sin integ i(vins) from=@SLOW_AT@ to=@SLOW_TO@
let k = 0
foreach node @FAST_NODES@
  meas tran f{$&k} when v($node)=@HALF@ rise=1
  let k = k + 1
end
let k = 0
foreach node @SLOW_NODES@
  meas tran s{$&k} when v($node)=@HALF@ rise=1
  let k = k + 1
end
echo state end
.endc
.end

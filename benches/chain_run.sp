pukeko-watch chain run: vernier_chain on the front end's receivers at one line state
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.param scale1=@SCALE1@ scale2=@SCALE2@ near1=@NEAR1@ near2=@NEAR2@ far1=@FAR1@ far2=@FAR2@ enable1=@ENABLE1@ enable2=@ENABLE2@

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
xsource ibias vdd bench_bias current=@BIAS@

* TEST EDGE AND CONTROLS
vedge edge_s 0 pulse(0 {vdd} @EDGE_AT@ 100p 100p 40n 80n)
redge edge_s edge 50
vfire fire_s 0 {vdd}
rfire fire_s fire_a 50
xbfire fire_a 0 0 vdl vdl fire sky130_fd_sc_hd__buf_2
vref1 ref1_a 0 {enable1*vdd}
vref2 ref2_a 0 {enable2*vdd}
xbref1 ref1_a 0 0 vdl vdl ref1 sky130_fd_sc_hd__buf_2
xbref2 ref2_a 0 0 vdl vdl ref2 sky130_fd_sc_hd__buf_2

* FRONT END
* The chain takes its edges from the receivers, as in the detector. Kit buffers in their place gave
* sharper edges and less Miller charge at the chain inputs, and the tap skews moved by about 2.5 ps.
xbias ibias vbn vbpd vdd 0 bias_mirror
xgate edge fire gated vdd 0 edge_gate
xdrv1 gated l1_out l1_in fin_l1 vbn vbpd vdd 0 line_driver
xdrv2 gated l2_out l2_in fin_l2 vbn vbpd vdd 0 line_driver
xref1 l1_out ref1 vdd 0 ref_switch
xref2 l2_out ref2 vdd 0 ref_switch

* LINES AND PROBES
xline1 l1_out l1_in bench_line scale={scale1}
xline2 l2_out l2_in bench_line scale={scale2}
xnear1 l1_out bench_probe c={near1}
xnear2 l2_out bench_probe c={near2}
xfar1 l1_in bench_probe c={far1}
xfar2 l2_in bench_probe c={far2}

* CHAIN INPUTS
* The ammeters read the charge that the chain inputs take.
vinf fin_l1 fin 0
vins fin_l2 sin 0

* CHAIN
xchain fin sin q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done vbn vdd 0 vernier_chain
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated vdl 0 bench_loads

* IDLE STATE
* Newton starts from every chain node's level with both inputs low. From 0 V, KLU kept the pivot
* order of its first factorisation, and no method found the operating point in some mismatch draws.
@NODESET@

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
* Each input's charge is taken over its own edge and the first element's output swing.
let charge_from = fin - @CHARGE_BEFORE@
let charge_to = fin + @CHARGE_AFTER@
meas tran charge_fin integ i(vinf) from=$&charge_from to=$&charge_to
let charge_from = sin - @CHARGE_BEFORE@
let charge_to = sin + @CHARGE_AFTER@
meas tran charge_sin integ i(vins) from=$&charge_from to=$&charge_to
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

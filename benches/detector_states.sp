pukeko-watch detector states: the whole detector over one slot for a few line states
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @ROOT@/benches/fixture.sp
.param scale1=1 scale2=1 near1=0 near2=0 far1=0 far2=0 enable1=0 enable2=0

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
xsource ibias vdd bench_bias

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

* DETECTOR
xdut vdd 0 edge fire ibias l1_out l1_in l2_out l2_in ref1 ref2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated detector
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated vdl 0 bench_loads

* IDLE STATE
* Newton starts from every chain node's level with both inputs low. From 0 V, KLU kept the pivot
* order of its first factorisation, and no method found the operating point in some mismatch draws.
@NODESET@

* LINES AND PROBES
xline1 l1_out l1_in bench_line scale={scale1}
xline2 l2_out l2_in bench_line scale={scale2}
xnear1 l1_out bench_probe c={near1}
xnear2 l2_out bench_probe c={near2}
xfar1 l1_in bench_probe c={far1}
xfar2 l2_in bench_probe c={far2}

.control
save v(done) v(@FIN_NODE@) v(@SIN_NODE@)
foreach node @FAST_NODES@ @SLOW_NODES@
  save v($node)
end
let k = 1
while k le 64
  save v(q{$&k})
  let k = k + 1
end
* A trailing 0 keeps a single state's list a vector, since ngspice can't index a scalar.
compose scale1_of values @SCALE1@ 0
compose scale2_of values @SCALE2@ 0
compose near1_of values @NEAR1@ 0
compose near2_of values @NEAR2@ 0
compose far1_of values @FAR1@ 0
compose far2_of values @FAR2@ 0
compose enable1_of values @ENABLE1@ 0
compose enable2_of values @ENABLE2@ 0
let k = 0
foreach state @STATES@
  let value = scale1_of[k]
  set value = "$&value"
  alterparam scale1 = $value
  let value = scale2_of[k]
  set value = "$&value"
  alterparam scale2 = $value
  let value = near1_of[k]
  set value = "$&value"
  alterparam near1 = $value
  let value = near2_of[k]
  set value = "$&value"
  alterparam near2 = $value
  let value = far1_of[k]
  set value = "$&value"
  alterparam far1 = $value
  let value = far2_of[k]
  set value = "$&value"
  alterparam far2 = $value
  let value = enable1_of[k]
  set value = "$&value"
  alterparam enable1 = $value
  let value = enable2_of[k]
  set value = "$&value"
  alterparam enable2 = $value
  reset
  echo state $state
  tran @PRINT_STEP@ @STOP@ 0 @LARGEST_STEP@
  meas tran fin when v(@FIN_NODE@)=@HALF@ rise=1
  meas tran sin when v(@SIN_NODE@)=@HALF@ rise=1
  let j = 0
  foreach node @FAST_NODES@
    meas tran f{$&j} when v($node)=@HALF@ rise=1
    let j = j + 1
  end
  let j = 0
  foreach node @SLOW_NODES@
    meas tran s{$&j} when v($node)=@HALF@ rise=1
    let j = j + 1
  end
  let j = 1
  while j le 64
    meas tran q{$&j} find v(q{$&j}) at=@CAPTURE@
    let j = j + 1
  end
  meas tran done find v(done) at=@CAPTURE@
  destroy all
  let k = k + 1
end
echo state end
.endc
.end

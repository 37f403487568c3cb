pukeko-watch front end: drivers, lines, references and receivers for each line state
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.param scale1=1 scale2=1 near1=0 near2=0 far1=0 far2=0 enable1=0 enable2=0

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
* Same cells in the same order as in the detector, so that a mismatch sample draws the same devices.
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

* CHAIN INPUT LOAD
* The input charge of each chain input, measured in the chain run, stands in for the chain on its
* receiver. The drawn chain's two inputs differ by about 0.9 fF, which a shared load turns into 2.5 ps of skew.
cload1 fin_l1 0 @LOAD1@
cload2 fin_l2 0 @LOAD2@
xseen gated 0 0 vdl vdl seen sky130_fd_sc_hd__buf_1

.control
save v(fin_l1) v(fin_l2)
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
  meas tran fin when v(fin_l1)=@HALF@ rise=1
  meas tran sin when v(fin_l2)=@HALF@ rise=1
  destroy all
  let k = k + 1
end
echo state end
.endc
.end

pukeko-watch jitter check: 16 fast elements with seeded noise currents on their starved nodes
.include @HEADER@
.include @NETLIST@
@PARTS@
.include @ROOT@/benches/fixture.sp

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
xsource ibias vdd bench_bias
xbias ibias vbn vbpd vdd 0 bias_mirror
vbnq vbnq 0 @BIAS_N@

* CHAIN
* fast_element and tap_buffer come from inside vernier_chain, as in the element noise deck.
vedge edge_s 0 pulse(0 {vdd} 0.5n 100p 100p @HALF_PERIOD@ @PERIOD@)
redge edge_s edge 50
xin edge 0 0 vdd vdd x0 sky130_fd_sc_hd__buf_1
xe1 x0 x1 vbnq vdd 0 fast_element
xt1 x1 t1 vdd 0 tap_buffer
xe2 x1 x2 vbnq vdd 0 fast_element
xt2 x2 t2 vdd 0 tap_buffer
xe3 x2 x3 vbnq vdd 0 fast_element
xt3 x3 t3 vdd 0 tap_buffer
xe4 x3 x4 vbnq vdd 0 fast_element
xt4 x4 t4 vdd 0 tap_buffer
xe5 x4 x5 vbnq vdd 0 fast_element
xt5 x5 t5 vdd 0 tap_buffer
xe6 x5 x6 vbnq vdd 0 fast_element
xt6 x6 t6 vdd 0 tap_buffer
xe7 x6 x7 vbnq vdd 0 fast_element
xt7 x7 t7 vdd 0 tap_buffer
xe8 x7 x8 vbnq vdd 0 fast_element
xt8 x8 t8 vdd 0 tap_buffer
xe9 x8 x9 vbnq vdd 0 fast_element
xt9 x9 t9 vdd 0 tap_buffer
xe10 x9 x10 vbnq vdd 0 fast_element
xt10 x10 t10 vdd 0 tap_buffer
xe11 x10 x11 vbnq vdd 0 fast_element
xt11 x11 t11 vdd 0 tap_buffer
xe12 x11 x12 vbnq vdd 0 fast_element
xt12 x12 t12 vdd 0 tap_buffer
xe13 x12 x13 vbnq vdd 0 fast_element
xt13 x13 t13 vdd 0 tap_buffer
xe14 x13 x14 vbnq vdd 0 fast_element
xt14 x14 t14 vdd 0 tap_buffer
xe15 x14 x15 vbnq vdd 0 fast_element
xt15 x15 t15 vdd 0 tap_buffer
xe16 x15 x16 vbnq vdd 0 fast_element
xt16 x16 t16 vdd 0 tap_buffer
xnext x16 x_next vbnq vdd 0 fast_element

* NOISE
* Each source draws a new level every @SAMPLE@ s, so its low-frequency density is 2 sigma^2 @SAMPLE@,
* the white density that .noise gave for one element.
inoise1 xe1.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise2 xe2.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise3 xe3.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise4 xe4.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise5 xe5.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise6 xe6.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise7 xe7.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise8 xe8.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise9 xe9.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise10 xe10.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise11 xe11.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise12 xe12.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise13 xe13.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise14 xe14.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise15 xe15.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)
inoise16 xe16.@ELEMENT_NODE@ 0 dc 0 trrandom(2 @SAMPLE@ 0 @SIGMA@ 0)

.control
save v(x0) v(x16)
tran 1p @STOP@ 0 @SAMPLE@
let k = 0
while k lt @EDGES@
  let start = 0.5n + k * @PERIOD@
  meas tran in{$&k} when v(x0)=@HALF@ rise=1 from=$&start
  meas tran out{$&k} when v(x16)=@HALF@ rise=1 from=$&start
  let k = k + 1
end
echo state end
.endc
.end

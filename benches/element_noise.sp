pukeko-watch element noise: short-circuit current of each starved node held at its trip point
.include @HEADER@
.include @NETLIST@
@PARTS@
.include @ROOT@/benches/fixture.sp
.options klu=0

* SUPPLIES AND BIAS
* Quiet copies of vbn and vbpd, set to the mirror's operating point, keep the mirror's noise out.
* That noise is common to both paths and moves a detection and its baseline alike.
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
xsource ibias vdd bench_bias
xbias ibias vbn vbpd vdd 0 bias_mirror
vbnq vbnq 0 0
vbpdq vbpdq 0 0

* HELD ELEMENTS
* fast_element, slow_element, lag_element and tap_buffer are the chain's own cells. The extracted chain
* is flat, so they then come from the cells' schematics without the drawn stage's wiring.
* Each input sits high, and a source holds the starved node at the trip point of the plain
* inverter behind it. A CCVS turns the source's current into the voltage that .noise reads.
* The sources reach inner nodes by their flattened names, since no element has a port there.
vhigh high 0 {vdd}
xfast high fast_out vbnq vdd 0 fast_element
xfast_next fast_out fast_next vbnq vdd 0 fast_element
xfast_tap fast_out fast_tap vdd 0 tap_buffer
vhold_fast @FAST_NODE@ 0 dc 0 ac 1
hfast noise_fast 0 vhold_fast 1
xslow high slow_out vbnq vdd 0 slow_element
xslow_next slow_out slow_next vbnq vdd 0 slow_element
xslow_tap slow_out slow_tap vdd 0 tap_buffer
vhold_slow @SLOW_NODE@ 0 dc 0 ac 1
hslow noise_slow 0 vhold_slow 1
xlag high lag_out vbnq vdd 0 lag_element
xlag_next lag_out lag_next vbnq vdd 0 lag_element
xlag_tap lag_out lag_tap vdd 0 tap_buffer
vhold_lag @LAG_NODE@ 0 dc 0 ac 1
hlag noise_lag 0 vhold_lag 1

* HELD LINE DRIVER
* The driver's race edge charges line_out, so the line is held at the receiver's trip for the
* driver's figure. The receiver is held at its own trip with its input at vdd.
xline_rx high rx_line rx_line_in rx_out vbnq vbpdq vdd 0 line_driver
vline_rx rx_line_in 0 {vdd}
crx_load rx_out 0 @LOAD@
vhold_rx @RECEIVER_NODE@ 0 dc 0 ac 1
hrx noise_rx 0 vhold_rx 1
xline_drv high drv_line drv_line_in drv_out vbnq vbpdq vdd 0 line_driver
vhold_drv drv_line 0 dc 0 ac 1
hdrv noise_drv 0 vhold_drv 1
rdrv drv_line drv_line_in 200
cdrv drv_out 0 @LOAD@

* FREE ELEMENTS FOR THE RAMPS
vedge edge_s 0 pulse(0 {vdd} 0.2n 50p 50p 5n 10n)
redge edge_s edge 50
xfree_f1 edge free_f1 vbnq vdd 0 fast_element
xfree_f2 free_f1 free_f2 vbnq vdd 0 fast_element
xfree_f3 free_f2 free_f3 vbnq vdd 0 fast_element
xfree_s1 edge free_s1 vbnq vdd 0 slow_element
xfree_s2 free_s1 free_s2 vbnq vdd 0 slow_element
xfree_s3 free_s2 free_s3 vbnq vdd 0 slow_element
xfree_l1 edge free_l1 vbnq vdd 0 lag_element
xfree_l2 free_l1 free_l2 vbnq vdd 0 lag_element
xfree_l3 free_l2 free_l3 vbnq vdd 0 lag_element
xfree_line edge free_line free_line_in free_rx vbnq vbpdq vdd 0 line_driver
xfree_wire free_line free_line_in bench_line
cfree_rx free_rx 0 @LOAD@

.control
op
let bias_n = v(vbn)
let bias_p = v(vbpd)
set bias_n = "$&bias_n"
set bias_p = "$&bias_p"
alter vbnq dc = $bias_n
alter vbpdq dc = $bias_p

* trip points: the held node where the output behind it crosses half supply
dc vhold_fast 0 @VDD@ 20m
meas dc trip_fast when v(fast_out)=@HALF@ cross=1
set trip_fast = "$&trip_fast"
dc vhold_slow 0 @VDD@ 20m
meas dc trip_slow when v(slow_out)=@HALF@ cross=1
set trip_slow = "$&trip_slow"
dc vhold_lag 0 @VDD@ 20m
meas dc trip_lag when v(lag_out)=@HALF@ cross=1
set trip_lag = "$&trip_lag"
dc vhold_rx 0 @VDD@ 20m
meas dc trip_rx when v(rx_out)=@HALF@ cross=1
set trip_rx = "$&trip_rx"
dc vhold_drv 0 @VDD@ 20m
meas dc trip_drv when v(drv_out)=@HALF@ cross=1
set trip_drv = "$&trip_drv"
alter vhold_fast dc = $trip_fast
alter vhold_slow dc = $trip_slow
alter vhold_lag dc = $trip_lag
alter vhold_rx dc = $trip_rx
alter vhold_drv dc = $trip_drv
op
let current_fast = abs(i(vhold_fast))
let current_slow = abs(i(vhold_slow))
let current_lag = abs(i(vhold_lag))
let current_rx = abs(i(vhold_rx))
let current_drv = abs(i(vhold_drv))
echo state held
echo trip_fast = $trip_fast
echo trip_slow = $trip_slow
echo trip_lag = $trip_lag
echo trip_rx = $trip_rx
echo trip_drv = $trip_drv
print current_fast current_slow current_lag current_rx current_drv
echo state end

* ramps of the free copies at the same trip points
tran 1p 3n 0 5p
let lower = $trip_fast - 0.05
let upper = $trip_fast + 0.05
meas tran fast_upper when v(xfree_f2.@ELEMENT_NODE@)=$&upper fall=1
meas tran fast_lower when v(xfree_f2.@ELEMENT_NODE@)=$&lower fall=1
let lower = $trip_slow - 0.05
let upper = $trip_slow + 0.05
meas tran slow_upper when v(xfree_s2.@ELEMENT_NODE@)=$&upper fall=1
meas tran slow_lower when v(xfree_s2.@ELEMENT_NODE@)=$&lower fall=1
let lower = $trip_lag - 0.05
let upper = $trip_lag + 0.05
meas tran lag_upper when v(xfree_l2.@ELEMENT_NODE@)=$&upper fall=1
meas tran lag_lower when v(xfree_l2.@ELEMENT_NODE@)=$&lower fall=1
let lower = $trip_rx - 0.05
let upper = $trip_rx + 0.05
meas tran rx_upper when v(xfree_line.@RECEIVER_LOCAL@)=$&upper fall=1
meas tran rx_lower when v(xfree_line.@RECEIVER_LOCAL@)=$&lower fall=1
let lower = $trip_drv - 0.05
let upper = $trip_drv + 0.05
meas tran drv_lower when v(free_line)=$&lower rise=1
meas tran drv_upper when v(free_line)=$&upper rise=1
echo state ramps
print fast_upper fast_lower slow_upper slow_lower lag_upper lag_lower rx_upper rx_lower drv_lower drv_upper
echo state end

* noise currents, 1 V per A
noise v(noise_fast) vhold_fast dec 20 1 100g
setplot previous
wrdata noise_fast.txt onoise_spectrum
noise v(noise_slow) vhold_slow dec 20 1 100g
setplot previous
wrdata noise_slow.txt onoise_spectrum
noise v(noise_lag) vhold_lag dec 20 1 100g
setplot previous
wrdata noise_lag.txt onoise_spectrum
noise v(noise_rx) vhold_rx dec 20 1 100g
setplot previous
wrdata noise_rx.txt onoise_spectrum
noise v(noise_drv) vhold_drv dec 20 1 100g
setplot previous
wrdata noise_drv.txt onoise_spectrum
.endc
.end

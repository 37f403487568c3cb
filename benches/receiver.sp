pukeko-watch receiver: trip of the line receiver on the line's own ramp

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
xsource ibias vdd bench_bias
xbias ibias vbn vbpd vdd 0 bias_mirror

* TEST EDGE
vedge edge_s 0 pulse(0 {vdd} 0.2n 100p 100p 40n 80n)
redge edge_s edge 50
vfire fire 0 {vdd}
xgate edge fire gated vdd 0 edge_gate

* DRIVER, LINE AND RECEIVER
* The open reference switch and 5 fF of chain input load the line and the
* receiver as in the detector.
xdrv gated line_out line_in rx_out vbn vbpd vdd 0 line_driver
xref line_out 0 vdd 0 ref_switch
xline line_out line_in bench_line
cload rx_out 0 5f

.csparam supply={vdd}
.control
save v(line_in) v(rx_out)
let half = supply/2
tran 1p 4n 0 2p

* TRIP
* The trip is the line voltage at the moment the receiver's output crosses
* half supply, so the second inverter's share is read at the input too.
meas tran t_out when v(rx_out)=half rise=1
meas tran t_line when v(line_in)=half rise=1
meas tran trip find v(line_in) at=t_out
meas tran t_40 when v(line_in)=0.4*supply rise=1
meas tran t_60 when v(line_in)=0.6*supply rise=1
meas tran t_20 when v(rx_out)=0.2*supply rise=1
meas tran t_80 when v(rx_out)=0.8*supply rise=1
let trip_mv = trip*1e3
let ramp_mv_per_ps = 0.2*supply*1e3/((t_60 - t_40)*1e12)
let delay_ps = (t_out - t_line)*1e12
let edge_ps = (t_80 - t_20)*1e12
echo "trip_mv = $&trip_mv"
echo "ramp_mv_per_ps = $&ramp_mv_per_ps"
echo "delay_ps = $&delay_ps"
echo "edge_ps = $&edge_ps"
.endc

.include fixture.sp
.end

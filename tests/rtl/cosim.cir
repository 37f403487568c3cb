detector_ctrl through d_cosim, one calibration and one detection

* CLOCK, RESET AND BENCH EDGE
* The controller counts slots from the clock edge at 10 ns, the first one
* after reset is released.
vclk clk_a 0 pulse(0 1.8 10n 0.1n 0.1n 4.9n 10n)
vrst rst_a 0 pwl(0 0 5n 0 5.1n 1.8)
vedge edge_a 0 pulse(0 1.8 12n 0.1n 0.1n 19n 30n)
vcal cal_a 0 pwl(0 0 15n 0 15.1n 1.8 25n 1.8 25.1n 0)
vdet det_a 0 pwl(0 0 145n 0 145.1n 1.8 155n 1.8 155.1n 0)

* XSPICE bridges, gates and d_cosim default to 1 ns of delay, which is a
* tenth of the clock period, so every one of them is set to 100 ps.
abridge [clk_a rst_a edge_a cal_a det_a] [clk rst_n edge cal_req det_req] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10)

aone hi one
.model one d_pullup(load=0)
azero lo zero
.model zero d_pulldown(load=0)

* LINE STAND-IN
* q is a fixed thermometer whose first one moves with the references
* (code 32 with both off, 36 with ref1_en, 28 with ref2_en).
agate [edge fire] edge_seen and2
.model and2 d_and(rise_delay=1e-10 fall_delay=1e-10 input_load=0)
ainv ref1_en ref1_n inv
.model inv d_inverter(rise_delay=1e-10 fall_delay=1e-10 input_load=0)

* CONTROLLER
* din[77] down to din[0], then dout[12] down to dout[0].
adut [lo lo lo lo lo lo lo lo edge_seen
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi ref1_n ref1_n ref1_n ref1_n
+ ref2_en ref2_en ref2_en ref2_en lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ edge_seen det_req cal_req rst_n clk]
+ [ready pass alarm pf1_6 pf1_5 pf1_4 pf1_3 pf1_2 pf1_1 pf1_0 ref2_en ref1_en fire]
+ null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/detector_ctrl.vvp"] delay=1e-10

adac [ready pass alarm pf1_6 pf1_5 pf1_4 pf1_3 pf1_2 pf1_1 pf1_0]
+ [ready_a pass_a alarm_a p6 p5 p4 p3 p2 p1 p0] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10)

.control
set num_threads=1
tran 0.1n 210n
eprint fire ref1_en ref2_en ready pass alarm

* calibration result at 130 ns, detection result at 190 ns
meas tran cal_ready find v(ready_a) at=135n
meas tran cal_pass find v(pass_a) at=135n
meas tran cal_alarm find v(alarm_a) at=135n
meas tran det_ready find v(ready_a) at=200n
meas tran det_pass find v(pass_a) at=200n
meas tran det_alarm find v(alarm_a) at=200n
meas tran cal_bit0 find v(p0) at=135n
meas tran cal_bit1 find v(p1) at=135n
meas tran cal_bit2 find v(p2) at=135n
meas tran cal_bit3 find v(p3) at=135n
meas tran cal_bit4 find v(p4) at=135n
meas tran cal_bit5 find v(p5) at=135n
meas tran cal_bit6 find v(p6) at=135n
let cal_pf1 = 1*cal_bit0 + 2*cal_bit1 + 4*cal_bit2 + 8*cal_bit3 + 16*cal_bit4 + 32*cal_bit5 + 64*cal_bit6
print cal_pf1
meas tran det_bit0 find v(p0) at=200n
meas tran det_bit1 find v(p1) at=200n
meas tran det_bit2 find v(p2) at=200n
meas tran det_bit3 find v(p3) at=200n
meas tran det_bit4 find v(p4) at=200n
meas tran det_bit5 find v(p5) at=200n
meas tran det_bit6 find v(p6) at=200n
let det_pf1 = 1*det_bit0 + 2*det_bit1 + 4*det_bit2 + 8*det_bit3 + 16*det_bit4 + 32*det_bit5 + 64*det_bit6
print det_pf1
quit
.endc
.end

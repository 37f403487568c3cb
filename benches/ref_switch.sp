reference switch charge test

* SUPPLY
vsup vdd 0 {vdd}

* STIMULUS
* The line is stepped from vss to vdd twice by an ideal source, first with
* en low and then with en high. The charge that each step draws gives the
* off load and, as the difference, the reference seen through the switch.
* Charge is read 1 ns after each step because the off switch leaks about
* 0.5 uA at ff_hot, which would read as capacitance over a longer window.
vline line 0 pwl(0 0 1n 0 1.001n {vdd} 10n {vdd} 10.001n 0 20n 0 20.001n {vdd} 30n {vdd})
ven en 0 pwl(0 0 12n 0 12.1n {vdd})

xdut line en vdd 0 ref_switch

.tran 1p 30n
.control
run
let supply = mean(v(vdd))
let qline = integ(-i(vline))
meas tran q0 find qline at=0.9n
meas tran q1 find qline at=2n
meas tran q2 find qline at=19.9n
meas tran q3 find qline at=21n
let q_off = q1 - q0
let q_ref = q3 - q2 - q_off
let cref = q_ref/supply

* TIME CONSTANT
* The off load charges with the edge itself, so the 63 % point is taken
* on the charge that passes the switch.
let q_63 = q2 + q_off + q_ref*(1 - exp(-1))
meas tran t_63 when qline=q_63 cross=last
let ron_ohm = (t_63 - 20n)/cref
let cref_ff = cref*1e15
let coff_ff = q_off/supply*1e15
echo "ron_ohm = $&ron_ohm"
echo "cref_ff = $&cref_ff"
echo "coff_ff = $&coff_ff"
.endc
.end

bias mirror start-up from a zero supply

* The same bench twice: in copy a the 10 uA is present while the supply
* ramps, in copy b it arrives 2 us after the supply has settled. The DC
* values are the final ones, so the op gives each copy's operating point.

* SUPPLIES
vsup_a vdd_a 0 dc {vdd} pwl(0 0 10u {vdd})
vsup_b vdd_b 0 dc {vdd} pwl(0 0 10u {vdd})

* INPUT CURRENTS
iref_a gref_a 0 10u
XMR_a gref_a gref_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS_a ibias_a gref_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
iref_b gref_b 0 dc 10u pwl(0 0 12u 0 13u 10u)
XMR_b gref_b gref_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS_b ibias_b gref_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DUTS
xdut_a ibias_a vbn_a vbpd_a vdd_a 0 bias_mirror
xdut_b ibias_b vbn_b vbpd_b vdd_b 0 bias_mirror

* LOADS
* As in the bias bench: chain and receivers on vbn, both drivers on vbpd
XLN_a 0 vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2100
XLP_a vdd_a vbpd_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52
XLN_b 0 vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2100
XLP_b vdd_b vbpd_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52

* TEST UNITS
* Drains as in the bias bench. The P unit's drain follows half the
* supply through the ramp.
XTN_a dn_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP_a dp_a vbpd_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdn_a dn_a 0 0.75
vdp_a dp_a half_a 0
edp_a half_a 0 vdd_a 0 0.5
XTN_b dn_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP_b dp_b vbpd_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdn_b dn_b 0 0.75
vdp_b dp_b half_b 0
edp_b half_b 0 vdd_b 0 0.5

.control
save vdn_a#branch vdp_a#branch vdn_b#branch vdp_b#branch
op

* CONVERGENCE
shell sed -n "s/.*Transient op started.*/Error: the operating point fell back to a transient op/p" run.log

let op_n_a = -i(vdn_a)
let op_pd_a = i(vdp_a)
let op_n_b = -i(vdn_b)
let op_pd_b = i(vdp_b)

* TRANSIENT
* The slowest pole is vbn, 15 pF on a diode of about 50 uS (0.3 us), so
* 7 us after the current arrives is over 20 time constants.
tran 10n 20u
meas tran end_n_a find i(vdn_a) at=20u
meas tran end_pd_a find i(vdp_a) at=20u
meas tran end_n_b find i(vdn_b) at=20u
meas tran end_pd_b find i(vdp_b) at=20u

let error_n_present = abs(end_n_a/op1.op_n_a + 1)*100
let error_pd_present = abs(end_pd_a/op1.op_pd_a - 1)*100
let error_n_late = abs(end_n_b/op1.op_n_b + 1)*100
let error_pd_late = abs(end_pd_b/op1.op_pd_b - 1)*100
let unit_error_pct = max(max(error_n_present, error_pd_present), max(error_n_late, error_pd_late))
echo "error_n_present_pct = $&error_n_present"
echo "error_pd_present_pct = $&error_pd_present"
echo "error_n_late_pct = $&error_n_late"
echo "error_pd_late_pct = $&error_pd_late"
echo "unit_error_pct = $&unit_error_pct"
.endc
.end

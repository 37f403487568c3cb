bias mirror start-up from a zero supply

* The same bench three times. In copy a the 10 uA is present while the
* supply ramps over 10 us, in copy b it arrives 2 us after the supply has
* settled, and in copy c it is present while the supply ramps in 20 ns, as
* at a power-on reset. The DC values are the final ones, so the op gives
* each copy's operating point.

* SUPPLIES
vsup_a vdd_a 0 dc {vdd} pwl(0 0 10u {vdd})
vsup_b vdd_b 0 dc {vdd} pwl(0 0 10u {vdd})
vsup_c vdd_c 0 dc {vdd} pwl(0 0 20n {vdd})

* INPUT CURRENTS
iref_a gref_a 0 10u
XMR_a gref_a gref_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS_a ibias_a gref_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
iref_b gref_b 0 dc 10u pwl(0 0 12u 0 13u 10u)
XMR_b gref_b gref_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS_b ibias_b gref_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
iref_c gref_c 0 10u
XMR_c gref_c gref_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS_c ibias_c gref_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DUTS
xdut_a ibias_a vbn_a vbpd_a vdd_a 0 bias_mirror
xdut_b ibias_b vbn_b vbpd_b vdd_b 0 bias_mirror
xdut_c ibias_c vbn_c vbpd_c vdd_c 0 bias_mirror

* LOADS
* As in the detector: on vbn the starve gates of the chain and initial
* delay (2100 N units) and of the two receivers (30), and the chain's own
* decoupling, four banks of 45 devices of w=10 l=4 (about 60 pF), which sets
* how long vbn takes to settle; on vbpd the 52 P units of the drivers.
XLN_a 0 vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2130
XLD_a 0 vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=180
XLP_a vdd_a vbpd_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52
XLN_b 0 vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2130
XLD_b 0 vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=180
XLP_b vdd_b vbpd_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52
XLN_c 0 vbn_c 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2130
XLD_c 0 vbn_c 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=180
XLP_c vdd_c vbpd_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52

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
XTN_c dn_c vbn_c 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP_c dp_c vbpd_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdn_c dn_c 0 0.75
vdp_c dp_c half_c 0
edp_c half_c 0 vdd_c 0 0.5

.control
save vdn_a#branch vdp_a#branch vdn_b#branch vdp_b#branch vdn_c#branch vdp_c#branch
op

* CONVERGENCE
shell sed -n "s/.*Transient op started.*/Error: the operating point fell back to a transient op/p" run.log

let op_n_a = -i(vdn_a)
let op_pd_a = i(vdp_a)
let op_n_b = -i(vdn_b)
let op_pd_b = i(vdp_b)
let op_n_c = -i(vdn_c)
let op_pd_c = i(vdp_c)

* TRANSIENT
* The chain's 60 pF on vbn is charged from the mirror's 10 uA, so vbn
* slews for about 4 us and then settles over several us more. The run ends
* 32 us after the latest arrival (copy b's bias at 13 us). At ff_hot a 2 ns
* step moved settle_us from 13.809 to 13.815 us.
tran 10n 45u

* ERROR AT THE END
meas tran end_n_a find i(vdn_a) at=45u
meas tran end_pd_a find i(vdp_a) at=45u
meas tran end_n_b find i(vdn_b) at=45u
meas tran end_pd_b find i(vdp_b) at=45u
meas tran end_n_c find i(vdn_c) at=45u
meas tran end_pd_c find i(vdp_c) at=45u
let error_n_present = abs(end_n_a/op1.op_n_a + 1)*100
let error_pd_present = abs(end_pd_a/op1.op_pd_a - 1)*100
let error_n_late = abs(end_n_b/op1.op_n_b + 1)*100
let error_pd_late = abs(end_pd_b/op1.op_pd_b - 1)*100
let error_n_fast = abs(end_n_c/op1.op_n_c + 1)*100
let error_pd_fast = abs(end_pd_c/op1.op_pd_c - 1)*100
let unit_error_pct = max(max(max(error_n_present, error_pd_present), max(error_n_late, error_pd_late)), max(error_n_fast, error_pd_fast))
echo "error_n_present_pct = $&error_n_present"
echo "error_pd_present_pct = $&error_pd_present"
echo "error_n_late_pct = $&error_n_late"
echo "error_pd_late_pct = $&error_pd_late"
echo "error_n_fast_pct = $&error_n_fast"
echo "error_pd_fast_pct = $&error_pd_fast"
echo "unit_error_pct = $&unit_error_pct"

* SETTLING
* Each unit's settling time is its last crossing of 0.5 % from its
* operating point, counted from the moment both the supply and the bias are
* present (a 10 us, b 13 us, c 20 ns). The crossings mean nothing unless
* every unit ends inside 0.5 %, so settle_us is left unprinted otherwise.
let dev_n_a = abs(i(vdn_a)/op1.op_n_a + 1)*100
let dev_pd_a = abs(i(vdp_a)/op1.op_pd_a - 1)*100
let dev_n_b = abs(i(vdn_b)/op1.op_n_b + 1)*100
let dev_pd_b = abs(i(vdp_b)/op1.op_pd_b - 1)*100
let dev_n_c = abs(i(vdn_c)/op1.op_n_c + 1)*100
let dev_pd_c = abs(i(vdp_c)/op1.op_pd_c - 1)*100
if unit_error_pct lt 0.5
  meas tran cross_n_a when dev_n_a=0.5 cross=last
  meas tran cross_pd_a when dev_pd_a=0.5 cross=last
  meas tran cross_n_b when dev_n_b=0.5 cross=last
  meas tran cross_pd_b when dev_pd_b=0.5 cross=last
  meas tran cross_n_c when dev_n_c=0.5 cross=last
  meas tran cross_pd_c when dev_pd_c=0.5 cross=last
  let settle_n_a = (cross_n_a - 10u)*1e6
  let settle_pd_a = (cross_pd_a - 10u)*1e6
  let settle_n_b = (cross_n_b - 13u)*1e6
  let settle_pd_b = (cross_pd_b - 13u)*1e6
  let settle_n_c = (cross_n_c - 20n)*1e6
  let settle_pd_c = (cross_pd_c - 20n)*1e6
  let settle_us = max(max(max(settle_n_a, settle_pd_a), max(settle_n_b, settle_pd_b)), max(settle_n_c, settle_pd_c))
  echo "settle_n_present_us = $&settle_n_a"
  echo "settle_pd_present_us = $&settle_pd_a"
  echo "settle_n_late_us = $&settle_n_b"
  echo "settle_pd_late_us = $&settle_pd_b"
  echo "settle_n_fast_us = $&settle_n_c"
  echo "settle_pd_fast_us = $&settle_pd_c"
  echo "settle_us = $&settle_us"
else
  echo "a unit current ends outside 0.5 % of its operating point, so no settling time is read"
end
.endc
.end

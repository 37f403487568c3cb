bias mirror operating point

* SUPPLY
vsup vdd 0 {vdd}

* INPUT CURRENT
* The 10 uA reaches ibias through a mirrored pfet, so it sags once ibias
* comes within a few hundred mV of vdd.
iref gref 0 10u
XMR gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS ibias gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DUT
xdut ibias vbn vbpd vdd 0 bias_mirror

* LOADS
* Starve devices of the chain and initial delay (about 2100 N units, 7 pF)
* and the two receivers (15 N units each) on vbn, and the 52 P units of
* the two drivers on vbpd.
XLN 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2100
XLR 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=30
XLP vdd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52

* TEST UNITS
* The N unit's drain sits mid-way in the starve devices' 0.5 to 1.0 V
* during a race, and the P unit's at half the supply, where a driver's
* line edge crosses.
XTN dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP dp vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdn dn 0 0.75
vdp dp 0 {vdd/2}

.control
op

* CONVERGENCE
* ngspice falls back to a transient op without an error when gmin and
* source stepping fail. The run's own log is searched and an error is
* raised to void the run.
shell sed -n "s/.*Transient op started.*/Error: the operating point fell back to a transient op/p" run.log

echo "ibias_v = $&v(ibias)"
echo "vbn_v = $&v(vbn)"
echo "vbpd_v = $&v(vbpd)"
let unit_n = -i(vdn)*1e6
let unit_pd = i(vdp)*1e6
let supply_ua = -i(vsup)*1e6 - unit_n - unit_pd
echo "unit_n_ua = $&unit_n"
echo "unit_pd_ua = $&unit_pd"
echo "supply_ua = $&supply_ua"

* HEADROOM
* Start-up XM11 is off in operation and the decoupling carries no current.
let margin = vector(14)
let margin[0] = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin[1] = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin[2] = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margin[3] = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let margin[4] = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let margin[5] = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let margin[6] = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let margin[7] = @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let margin[8] = @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let margin[9] = @m.xdut.xm12.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm12.msky130_fd_pr__pfet_01v8[vdsat]
let margin[10] = @m.xdut.xm13.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm13.msky130_fd_pr__pfet_01v8[vdsat]
let margin[11] = @m.xdut.xm14.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm14.msky130_fd_pr__pfet_01v8[vdsat]
let margin[12] = @m.xdut.xm15.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm15.msky130_fd_pr__pfet_01v8[vdsat]
let margin[13] = @m.xdut.xm16.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm16.msky130_fd_pr__pfet_01v8[vdsat]
let headroom_mv = vecmin(margin)*1000
echo "headroom_mv = $&headroom_mv"
.endc
.end

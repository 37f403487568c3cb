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
xdut ibias vbn vbp vdd 0 bias_mirror

* CHAIN LOAD
* About 2 pF of gate on each bias line
XLN 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60
XLP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=60

* TEST UNITS
* Drains sit 0.3 V from their source rail, close to the reference devices
* XM1 and XM5. A unit gains about 2 % per 100 mV of drain voltage here, so
* a starve device held higher carries more.
XTN dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vdn dn 0 0.3
vdp dp 0 {vdd-0.3}

.control
op

* CONVERGENCE
* ngspice falls back to a transient op without an error when gmin and
* source stepping fail. The run's own log is searched and an error is
* raised to void the run.
shell sed -n "s/.*Transient op started.*/Error: the operating point fell back to a transient op/p" run.log

echo "ibias_v = $&v(ibias)"
let unit_n = -i(vdn)*1e6
let unit_p = i(vdp)*1e6
echo "unit_n_ua = $&unit_n"
echo "unit_p_ua = $&unit_p"

* HEADROOM
* Start-up XM11 is off by design and the decoupling devices carry no
* current, so only XM1 to XM10 count.
let margin = vector(10)
let margin[0] = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin[1] = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin[2] = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margin[3] = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let margin[4] = @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]
let margin[5] = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]
let margin[6] = @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat]
let margin[7] = @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let margin[8] = @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let margin[9] = @m.xdut.xm10.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm10.msky130_fd_pr__pfet_01v8[vdsat]
let headroom_mv = vecmin(margin)*1000
echo "headroom_mv = $&headroom_mv"
.endc
.end

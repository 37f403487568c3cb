.subckt bias_mirror ibias vbn vbp vdd vss

* INPUT BRANCH
XM1 n1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ N unit, defines vbn
XM2 ibias vcn n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units wide for a low vdsat

* vbn is ibias seen through a poly resistor into the decoupling, so kicks
* from the chain are filtered before they reach the mirror's own diode
XR1 ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=2  $ a few kohm, with about 3 pF a few ns

* VBP BRANCH
XM3 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ N unit, own instance for its own mismatch
XM4 vbp vcn n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as XM2 so n2 tracks n1
XM5 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ P unit, defines vbp
XM6 vbp vcp p1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ four units, its low vsg keeps vcp above vss at ss_cold

* CASCODE BIAS
XM7 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half P unit, 5 uA
XM8 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak diode, puts n1 and n2 near 0.28 V
XM9 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half N unit, 5 uA
XM10 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ weak diode, puts p1 about 0.3 V below vdd

* START-UP
* With no current, ibias floats high and vcn sits at vss. XM11 then lifts
* vcn and turns the cascodes on. It is cut off once vcn is above vbn.
XM11 vdd ibias vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only has to start

* DECOUPLING
XM12 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20  $ 2.5 to 3 pF, l=2 keeps the channel fast
XM13 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20  $ 2.5 to 3 pF
.ends

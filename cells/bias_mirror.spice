.subckt bias_mirror ibias vbn vbpd vdd vss

* INPUT BRANCH
* ibias is the gate of a wide, long reference, so every sink copied from it
* has a vdsat near 0.12 V and still fits under vbpd (0.22 V at ss_cold).
XM1 tail_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ l=8 keeps the uncascoded copy XM5 within 2 % of it over vbpd's 0.22 to 0.70 V
XM2 ibias vc_ref tail_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ holds tail_ref near 0.31 V, between vbpd's extremes

* INTERNAL P REFERENCE
* vbp feeds only vbn and the cascode gates, so nothing outside kicks it.
XM3 tail_vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ copy of XM1
XM4 vbp vc_ref tail_vbp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of XM2, so tail_vbp equals tail_ref
XM12 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ wide for a low vsg, leaves 0.44 V under vbp at ss_cold

* DRIVER BRANCH
* The P unit's vsg is 1.4 V at ss_cold, so vbpd sits 0.22 V above vss and
* only one sink fits under it. Nothing else hangs on vbpd.
XM5 vbpd ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ copy of XM1, 95 mV above vdsat at ss_cold
XM13 vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P unit of the drivers

* CHAIN BRANCH
XM14 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ copy of XM12, 10 uA into vbn
XM6 vbn vc_vbn tail_vbn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ wide for a low vgs, so vc_vbn stays under XM15's limit
XM7 tail_vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ N unit of the chain, drain near 0.57 V like the starve devices

* CASCODE BIAS
XM15 vc_vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ half of XM12, 5 uA
XM8 vc_vbn vc_vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak diode, puts tail_vbn at 0.56 to 0.61 V
XM16 vc_ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ half of XM12, 5 uA
XM9 vc_ref vc_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak diode, puts tail_ref near 0.31 V

* START-UP
* With no current in the cascodes, vc_ref and vbp each hold the other off
* while the bench pulls ibias up. XM11 then lifts vc_ref, and it is cut off
* once ibias falls back below vc_ref.
XM11 vdd ibias vc_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only has to start

* DECOUPLING
XM10 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=17  $ 5 pF, beside the chain's own 7 pF of starve gates
XM17 vdd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=28  $ 8 pF, ten times the drivers' own 52 P units, on vbpd alone

* WIRE ESTIMATE
* Routes to the drivers and receivers, which sit beside the chain's input end.
* The chain's own vbn segments are in vernier_chain.
Cvbn vbn vss 12f         $ about 100 um of met2
Cvbpd vbpd vss 12f
.ends

.subckt ref_switch line en vdd vss

* ENABLE COMPLEMENT
XM1 enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds enb while the line edge kicks XM4's gate
XM2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2:1 to XM1

* TRANSMISSION GATE
* Two fingers each, with the shared drain on the line side, which halves
* the junction that the line sees while the switch is off.
XM3 line en top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ carries the low half of the swing
XM4 line enb top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ about 1 kohm with the nfet, 40 ps against a 600 ps line edge

* RESET
XM5 top enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, the gap between slots is long

* REFERENCE
* The drawn 4.32 um square holds 37.3 fF of area (2 fF/um2) and 3.3 fF of
* fringe (0.19 fF/um on 17.3 um), 40.6 fF in all. The simulated model puts the
* fringe into 0.15 um more on each side, 2 fF/um2 on 4.47 um square, 40.0 fF.
XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32  $ 40 fF reference, 34 to 46.5 fF over the cap corners

* WIRE ESTIMATE
Cenb enb vss 0.5f        $ 4 um to both gates
Cen en vss 3f            $ about 25 um of met2 from the macro pin
.ends

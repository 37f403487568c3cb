.subckt edge_gate edge fire out vdd vss

* NAND2
* edge drives the device next to the output because it arrives last, when
* the node under it has already been discharged through fire.
XM1 nout edge mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair sized for the falling nout edge
XM2 mid fire vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as XM1
XM3 nout edge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ rising nout only ends the pulse
XM4 nout fire vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XM3

* OUTPUT INVERTER
XM5 out nout vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ strong pull-up for the race edge
XM6 out nout vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ weaker than XM5, the falling edge is not timed

* WIRE ESTIMATE
Cnout nout vss 0.5f      $ 4 um inside the gate
Cout out vss 12f         $ about 50 um of met2 to each line driver, the drivers sit side by side
.ends

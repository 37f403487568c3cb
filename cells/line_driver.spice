.subckt line_driver in line_out line_in out vbn vbpd vdd vss

* INPUT INVERTER
XPI a in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; falling a is the race edge
XNI a in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STARVED PULL-UP
* The starve device keeps its source on vdd and the switch sits between it
* and the line, so its gate sees only its own drain's step.
XPS head vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=26 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 26 P units, about 3.4 ps/fF on the line
XPW line_out a head vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; switch, a few hundred ohm against 400 fF
XNR line_out a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16     ; empties the line before the next slot

* RECEIVER
* The input nfet turns on near its own threshold while the starve device
* holds the current, so its threshold sets the trip. At w=2 l=0.15 the
* short-channel mismatch gave the trip a sigma of 12 mV.
XRU rmid line_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; return edge only, small to keep rmid light
XRW rmid line_in rtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 16 times the area for a trip sigma of 6 mV
XRS rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=15 m=15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; 15 N units
XRP out rmid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; drives the race edge into the chain input
XRN out rmid vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38   ; its gate is most of rmid

* WIRE ESTIMATE
Ca a vss 2f             ; 10 um to the switch and return gates
Chead head vss 1f
Crmid rmid vss 0.5f
Cout out vss 10f        ; 80 um route to the chain input
.ends line_driver

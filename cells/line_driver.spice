.include fast_element.spice

.subckt line_driver in line_out line_in out vbn vbp vdd vss
* INPUT INVERTER
XPI a in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 60 fF of driver gates behind it
XNI a in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; falling a is the race edge

* STARVED PULL-UP
* The starve device keeps its source on vdd. A switch between it and vdd
* drops a few tens of mV, which in moderate inversion cuts the current by half.
XPS head vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=22.8 ps=32.8  ; 40 P units, with the kick on vbp about 2 ps/fF on the line
XPW line_out a head vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35   ; switch

* RETURN
XNR line_out a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35   ; empties the line before the next slot

* RECEIVER
XR line_in out vbn vbp vdd vss fast_element   ; trips where the chain's own starved inverter does
.ends line_driver

.subckt slow_element in out vbn vdd vss
XPU mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; return edge only, small to keep mid light
XSW mid in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; switch beside mid, so the starve drain stays still
XST tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=12 m=12 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; 12 N units, so the slow element lags by one LSB
XIP out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; drives the race edge on the chain node
XIN out mid vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  ; its gate is most of mid

* DUMMIES
XDM vss vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; one at each end of the unit row, so every unit has the same neighbours
.ends slow_element

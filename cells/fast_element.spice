.subckt fast_element in out vbn vbp vdd vss
* race edge starved in both inverters, return edge through the plain devices
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; return edge only, 2x the nfet for a symmetric trip
XN1 mid in tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; switch, well above the 40 uA it passes
XS1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; 4 N units, 40 uA
XS2 head vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; 4 P units, 40 uA
XP2 out mid head vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; return edge only
.ends fast_element

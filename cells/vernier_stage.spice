.subckt vernier_stage fin fout sin sout q vbn vdd vss
XF fin fout vbn vdd vss fast_element
XS sin sout vbn vdd vss slow_element

* TAPS AND LATCH
XTF fout tf vdd vss tap_buffer
XTS sout ts vdd vss tap_buffer
XL tf ts ql vdd vss nand_latch

* OUTPUT BUFFER
XPO1 qm ql vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNO1 qm ql vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO2 q qm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; drives the q pin, its route and a buf_1 input
XNO2 q qm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vernier_stage

.include edge_gate.spice
.include bias_mirror.spice
.include line_driver.spice
.include ref_switch.spice
.include vernier_chain.spice

.subckt detector vdd vss edge fire ibias l1_out l1_in l2_out l2_in ref1 ref2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done gated
XBIAS ibias vbn vbpd vdd vss bias_mirror
XGATE edge fire gated vdd vss edge_gate

* LINES
XDRV1 gated l1_out l1_in fin_l1 vbn vbpd vdd vss line_driver
XDRV2 gated l2_out l2_in fin_l2 vbn vbpd vdd vss line_driver
XREF1 l1_out ref1 vdd vss ref_switch
XREF2 l2_out ref2 vdd vss ref_switch

* CHAIN
XCHAIN fin_l1 fin_l2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 done vbn vdd vss vernier_chain
.ends detector

Bias mirror cascode in triode at ss_cold
========================================

This note describes the first cut of the mirror, whose ports were ibias vbn
vbp vdd vss.

What failed
-----------
With the vcn diode at w=0.5 l=3, n1 and n2 sat between 0.38 and 0.41 V at
all corners. At ss_cold the vbp node is only 0.44 V above vss, so the vbp
branch cascode (XM4) came out 22 mV below its vdsat, and XM9 had 65 mV.

Cause
-----
The P unit needs 1.17 V of vsg at ss_cold from a 1.62 V supply, which
leaves little room under vbp for two stacked N devices.

Fix
---
We shortened the vcn diode (XM8) to l=2, which lowers n1 and n2 to about
0.28 V, and widened the vcp diode (XM10) to w=0.6 to lift vcp. The
smallest margin at ss_cold is now 70 mV (XM4).

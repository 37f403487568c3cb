MOS pass device between ibias and vbn cut off at ss_cold
========================================================

What failed
-----------
The first cut joined ibias to vbn through a res_high_po resistor, which is
not among the devices allowed in a cell. An nfet with its gate on vdd was
tried in its place (w=2 l=0.15). Held at 1.0 V, it measured 26 kohm at tt,
1.7 kohm at ff_hot and 21 Mohm at ss_cold.

Cause
-----
At ss_cold vbn sits at 1.02 V, so the nfet has 0.60 V of vgs from a 1.62 V
supply with its source lifted, which is below its threshold. A pfet with its
gate on vss sees the same 1.02 V against a threshold of 1.04 V.

Fix
---
vbn is the diode node of a branch of its own: an N unit under a wide cascode,
fed 10 uA by a pfet copied from the internal vbp. Its drain sits at 0.56 to
0.61 V, inside the 0.5 to 1.0 V that the starve devices see in a race.

Stage decision offset twice its budget
======================================

What failed
-----------
The stage bench at tt over 30 mismatch samples gave a decision offset
sigma of 3.7 ps, 0.128 LSB, against 0.06 LSB. The stage LSB spread met
its row (0.111 against 0.12). The bench bisects the input skew to
0.1 ps, well inside these figures.

Cause
-----
Not settled. The offset follows the sample's LSB: samples with a slow
slow element need the slow edge up to 14 ps ahead at the taps. The slow
element's own delay spread (3.2 ps) is twice the fast element's (1.7 ps),
and most of it is the plain inverter's trip against the slow part of the
switched node's fall, where the ramp is near 3 mV/ps. The chain node then
rises at about 25 mV/ps, so the edge that reaches the taps differs in
shape between samples.

A tap buffer with its first trip moved from about 0.8 V to the 0.9 V
crossing (pfet 2.1 um against nfet 0.7 um) changed nothing (3.85 ps, 0.128 LSB, LSB spread 0.109).

Fix
---
Open. The next tries are a latch with four times the gate area and a
faster tap output, and a sharper chain node, which needs a larger share
of the element delay in the ramp (see the note on the starve unit).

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
Open. Doubling the taps and the latch and the switch (w=2) brought it to
0.068 LSB over the stage bench's 30 samples, the sizing in use.

Later stage bench runs at tt (signoff sim, schematic, 30 samples each, outside CI) show where the
rest comes from. The latch at w=1.4 in place of 2 read 0.069 LSB, and the
tap's second inverter halved read 0.094, but the tap's first inverter
shrunk to p 1.4 um and n 0.5 um read 0.244. The first tap inverter sets
most of the offset. With no tap buffers at all, the latch on the chain
nodes, it read 0.048 LSB, but that chain lost its centre over the corners
(the note on energy per detection has the figures), so the taps stay.

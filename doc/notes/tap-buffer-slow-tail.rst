Tap buffers trip in the element's slow tail
==========================================

What failed
-----------
In the detect bench's latch array at tt, mismatch sample 2, 7 of the 64
latches kept the same decision while their tap skew moved from -16 to
+16 ps. At -60 and +60 ps they decided the right way, so their offsets
lie beyond 16 ps, against a limit of 0.7 ps on the sigma of all 64.

Cause
-----
A fast element's output rises to about 1.0 V within 10 ps of its
crossing, while the head node's charge lasts. The starved 40 uA then
carries it the rest of the way (1.39 V 35 ps after the crossing, 1.63 V
after 95 ps). The tap buffer's first inverter (0.84/0.42 um) trips only
in this tail, so at typical the tap buffer takes about 85 ps (f3 crosses
vdd/2 at 205 ps, tf3 at 290 ps). Its delay then follows the
near-threshold current of its small devices. In sample 2 the two tap
buffers of one latch differed by 14 to 16 ps (latch 3: 96 against 82 ps,
latch 6: 84 against 100 ps).

Fix
---
Not made yet. We propose to move the first inverter's trip point below
1 V (an nfet at least as wide as the pfet), so that the tap buffer
switches on the steep part of the edge. The detect bench shows the
result as latch_offset_sigma_ps.

This note describes the first cut's chain. Revision 2 replaced its
elements, tap buffers and initial delay.

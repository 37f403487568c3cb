Chain bias moves over a race
============================

What failed
-----------
The bias race bench fires the whole detector once from its operating point
at tt and reads vbn against each rail segment's own vss while both drivers
and every chain element fire. The chain's bias moved by 5.7 mV at the
mirror's output, against the 1 mV that the plan allows. It rises by about
0.7 mV/ns through the race and falls back when the race ends.

Cause
-----
Mostly the chain's rails. In the first estimate the vdd and vss rails were
fed from one end through four 3.2 ohm segments, so the race current lifted
each segment's vss by several mV against the mirror's vss. The added
decoupling ties vbn to the local vss only in part, because the four
segments' vbn are joined by 50 ohm while their vss move apart as the race
passes. With the rail resistors at 1 mohm the move fell to 1.3 mV gate to
source at tt (signoff sim on the schematic, as every figure here), and with the decoupling removed it rose to 11.2 mV, which
settled the cause. The earlier reading that the move was alike at both ends
of the chain came from the root of vbn, not from gate to source.

Fix
---
The rails are now strapped to the macro's met4 grid at the middle of every
segment (1.8 ohm from the grid to each segment's rail in the estimate), which
the drawn chain must follow. The bias race bench then read 1.6, 1.1 and
2.3 mV gate to source at tt, ss_cold and ff_hot in signoff sim runs, against 5.0, 3.6 and
6.7 mV before, and the chain bench's LSB and code did not change (22.2,
22.2 and 25.2 ps, code 32). That is still over the 1 mV of the design's
budget, so the row stays in the pending list. The 1.3 mV left with ideal
rails has no settled cause yet. It is not the line receivers (on an ideal
bias of their own it stayed 1.3 mV) and hardly the decoupling (doubled to
30 pF a segment with the strapped rails, 1.4 mV at tt). The decoupling
stays.

Function bench still over the cap with seven slots
==================================================

What failed
-----------
With back-to-back detections the function bench simulates 233 ns in
place of 326 ns, and we expected a corner to drop well under the
25-minute cap of one run. It did not. In the run with the chained
controller (schematic), tt took 30.7 CPU-minutes, ss_cold 26.2 and
ff_hot 31.9.

Cause
-----
The cost is in the fired slots, not in the simulated time. The bench
still fires six slots (three of calibration and three of detection),
and the quiet slots that were cut cost few time points. ngspice took
27,944 time points at tt, against 31,314 for the 326 ns bench, and
23,719 at ss_cold and 31,009 at ff_hot. Every corner ran at 0.062 to
0.066 CPU-seconds a time point, so six fired slots cost 26 to 32
minutes at these step settings.

Fix
---
Cutting quiet time cannot bring a corner under 25 minutes
with the step settings of the bench (``tran 100p ... 0 100p``,
chgtol=1e-15). That needs fewer fired slots or fewer time points a slot.

The bench later took fewer time points a slot by raising trtol to 3,
which ngspice lowers to 1 for a circuit with XSPICE devices (note on the
time reversal and step count of the function bench).

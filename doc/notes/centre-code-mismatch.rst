Centre code outside 30 to 34 over mismatch
==========================================

What failed
-----------
In the whole run of make test on the drawn chain's extraction the
unprobed code at 0 % imbalance read 29 in samples 3 and 5 at ss_cold,
against the design's own row of 30 to 34 over six samples. The other 16
samples read 30 to 34. The earlier whole run on the schematic, with other
mismatch draws (the extraction changes the order of the devices), read
30 to 34 throughout.

Cause
-----
The chain itself is centred: without mismatch the chain bench reads code
32, 32 and 33 at tt, ss_cold and ff_hot. Over mismatch the front end's
own skew between balanced lines, read from the detect bench's front-end
runs at ss_cold, is +55, +29, -49, +11, -54 and +5 ps in samples 1 to 6,
about +/-2.4 LSB, from the drivers' starve devices and the receivers.
The plan budgets the centre over the corners (32 +/- 2) apart from a
3 sigma mismatch offset of 2 codes, while this row holds both within
2 codes.

Fix
---
None yet. The calibration measures b, so the alarm margins are not hurt
(at least 19.2 sigma for alarm and 12.7 sigma for quiet at ss_cold), and
the range holds (codes 17 to 47 at 100 fF). The row stays in the pending
list until the front end's matching is improved or the row is split as
the plan splits the budget; no design attempt is recorded yet.

Energy per detection over its limit
===================================

What failed
-----------
In the whole make test of the revision 2 detector the function bench read
30.4 pJ for the unprobed detection slot at tt, against the specification's
25 pJ. The first cut had read 19.5 pJ.

Cause
-----
The elements were enlarged for matching: 15, 12 and 9 N units with a
plain inverter of n 3.9 um and p 5 um, the switch at w=2, and tap buffers
and latch devices doubled. Each of the roughly 160 element firings in a
slot and each of the 130 tap buffers now moves about 1.5 to 2 times the
charge of the first sizing, and the bias mirror draws 50 uA where the
first cut drew about 35 uA. None of this was checked against the energy
row before the whole run, because the function bench takes over
40 CPU-minutes a corner.

Fix
---
Open. The energy row fails in CI. The next step is an energy figure from
a short bench (one race of the whole detector, as the bias race bench
runs) for each sizing, so that matching and energy are traded with a
figure each: the 10, 8 and 6 unit elements with the smaller plain
inverter met the LSB and centre rows with a stage LSB spread of 0.133
against 0.12.

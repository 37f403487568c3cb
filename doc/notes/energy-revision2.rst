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
Open. The energy row fails in CI. The bias race bench, given a supply
charge measure in a scratch copy (not committed), read the rising race
alone (0.9 to 19 ns, before the return edge) at tt: 21.2 pJ with the
present sizing and 16.6 pJ with 10, 8 and 6 unit elements, the first plain
inverter (n 2.6 um, p 3.3 um), a switch of w=1 and the first taps and
latch. Scaled by the present slot's 30.4 pJ against its 21.2 pJ race, the
smaller sizing comes to about 24 pJ a slot, just inside the limit, and its
stage LSB spread was 0.133 against 0.12. The next step is to trade
matching and energy with such a one-race figure for each sizing before
the next whole run.

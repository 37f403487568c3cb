Start-up calibration run before vbn settles
===========================================

What failed
-----------
Nothing said how long after power-up the start-up calibration may run. The
start-up bench loaded vbn with the starve gates and the mirror's own 5 pF
but not with the chain's decoupling, so its vbn settled several times faster
than the detector's, and its end error hid the wait.

Cause
-----
vbn carries the chain's four decoupling banks (180 devices of w=10 l=4,
about 60 pF), charged from the mirror's 10 uA. vbn slews for about 4 us and
then settles, so a calibration started on reset release races before the
chain's N unit carries its current. It then either fails its capture or
reads the line imbalance against a longer LSB.

Fix
---
The start-up bench loads vbn as the detector does, adds a copy whose supply
ramps in 20 ns with the bias present, and reads the last time each unit
current leaves 0.5 % of its operating point. In the whole run of make test
(``.ci/run`` in a fresh clone of commit cb67097, schematic) that took 13.43,
13.62 and 13.81 us at tt, ss_cold and ff_hot, the 20 ns ramp being the
slowest copy at each. The README requires the start-up calibration to
start at least 14 us after the supply and the bias are present, and the
own row startup_settle holds that figure.

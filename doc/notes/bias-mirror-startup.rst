Bias mirror start-up held a false state at ss_cold
==================================================

This note describes the first cut of the mirror, whose ports were ibias vbn
vbp vdd vss.

What failed
-----------
The first start-up device joined vbp to vcn with its gate on ibias. At
ss_cold the bias bench settled with ibias at 1.47 V, n1 at 10 mV and vcn at
0.73 V, and the unit currents were 210 uA and 4.4 uA.

Cause
-----
At ss_cold vbp (0.44 V) sits below vcn (1.08 V) in normal operation. With
ibias high, the device therefore pulled vcn down towards vbp instead of
lifting it, and held the cascodes off.

Fix
---
The start-up device (XM11) now runs from vdd to vcn with its gate on ibias.
It can only raise vcn, and it is cut off once vcn is above vbn. A supply
ramp of 2 us from 0 V reaches the same operating point as the op at all
three corners.

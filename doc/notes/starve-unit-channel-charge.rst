Starve unit too slow for a 100 ps element
=========================================

What failed
-----------
The revision 2 element puts the starve device at the rail and the switch
next to the switched node. With the fixed N unit (one finger w=1 l=2 at
10 uA) the share of the fast element's race delay that follows 1/I stays
near 32 % at tt, against an aim of at least 70 %. The stage bench reads it
as inverse_current_pct, from a 4 % step in the unit current.

Cause
-----
While the element idles, the switch is off and the starve device pulls the
node between switch and starve device to vss. The starve device is then in
triode, and its drain carries half of its channel. The node measured 43 fF
at 0 V and 10 fF at 0.4 V for the fast element's five units (small-signal,
100 MHz), against about 10 fF on the switched node. At the race edge the
switched node first dumps charge into that node and falls about 1.2 V in
60 ps, and only the last part of the fall is a ramp at I/C.

The ratio does not improve with more units. The intermediate node and the
current both scale with the unit count, so the 1/I share is set by the
fast element's delay against the unit's transit time, L^2/(mu Vov), which
is about 250 ps for l=2. Measured on a three-element chain at tt:

=========================  ========  =========  =========
plain inverter (n/p, um)   LSB (ps)  fast (ps)  1/I share
=========================  ========  =========  =========
3/3, no added load         26        96         39 %
2/3, plus 10 fF            70        229        85 %
3/4, plus 10 fF            80        275        89 %
=========================  ========  =========  =========

A 70 % share needs about 50 ps of LSB, so the quarter rule and the 70 %
aim cannot both hold at 20 to 30 ps with this unit.

Fix
---
The N unit became one finger w=0.42 l=1 (the same W/L, a quarter of the
area and of the transit time), and every element doubled its units and
its plain inverter to hold the matching: 15 units in the fast element, 12
in the slow one and 9 in the lag element, with the plain inverter at
n 3.9 um and p 5 um and the switch at w=2. The bias mirror's diode is the
same unit. On a three-element chain the lag element now stays within 3 %
of 2.75 LSB above the fast one at every corner, where the l=2 unit moved
by 13 %, and the chain bench reads code 32 at tt, ss_cold and ff_hot. The
fast element's own 1/I share is still about 45 % (stage bench), because
the plain inverter and the switch take a fixed part of its 110 ps; the
LSB and t0, which are differences, follow the mirror.

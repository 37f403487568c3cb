Resolution too fine with 22 driver units
========================================

What failed
-----------
The first composed sweep of the revision 2 detector at tt read
5.18 fF per code, against the plan's 6 to 7 fF per code at tt. The line
driver then had 22 P units on vbpd.

Cause
-----
The line driver was sized on a bench with a receiver of the first revision
2 element, whose LSB was about 28 ps. The elements were enlarged for
matching afterwards, and the LSB fell to about 22 ps, so the same line
coefficient gave fewer femtofarads per code.

Fix
---
The driver's starve device went to 26 P units, which lowers the line
coefficient to about 3.3 ps/fF. The sweep at tt then read 6.77 fF per code,
codes 17 and 47 at 100 fF on L2 and on L1 (signoff sim, schematic).

Chain delays wrong with a coarse largest step
=============================================

What failed
-----------
The chain bench at tt read a mean LSB of 8.7 ps with a largest step of
50 ps, 13.5 ps with 20 ps and 13.7 ps with 5 ps. The 56-stage delay of the
fast chain moved by 500 ps and 60 ps between these settings.

Cause
-----
ngspice's default truncation-error control (trtol 7, reltol 1e-3) lets the
step grow across the 50 ps element edges, so every edge is placed late or
early by a few ps and the error adds up along the chain.

Fix
---
The options of the whole configuration were tightened (see the README for
the setting and its measured error against a 1 ps step). With them the
largest step no longer changes the result, so it is held at 20 ps apart
from the print step.

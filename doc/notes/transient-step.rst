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
The configuration sets chgtol=1e-15, well below a node's charge, so the
truncation-error control follows the element edges. With it the chain's
LSB came within 0.08 ps of a 1 ps step and the largest step (20 or
100 ps) no longer moved the result, so the decks hold it at 100 ps apart
from the print step (10 ps in the detect bench). The 50-stage delay still
moves by 32 ps against a 1 ps step, which stays open in the pending list.

Code transition moves with the largest step
===========================================

What failed
-----------
The chain step check (revision 2 chain at tt, klu and chgtol=1e-15 from
the configuration) compares the mean LSB over stages 0 to 56 and the skew
between the two edges at stage 32 with a run at a 1 ps step. The LSB
holds, the skew does not:

============  ===========  ======================
largest step  LSB error    transition error (LSB)
============  ===========  ======================
100 ps        -0.62 %      -13.4 %
20 ps         -0.51 %      -7.6 %
5 ps          -0.13 %      1.9 %
============  ===========  ======================

The reference LSB is 26.19 ps. The chain bench took about 105 s at
100 ps and the 5 ps run about 210 s.

Cause
-----
The absolute edge times move by 25 to 40 ps between 1 ps and 100 ps, most
of it in the initial delay, whose three-unit elements fall slowly. Both
chains carry the error, so the LSB keeps it small, but the skew at one
stage is a difference of two absolute times and keeps part of it.

Fix
---
Open. The chain bench stays at a 100 ps largest step for its LSB, code
and done figures. A code transition needs a tighter charge tolerance or
reltol tried against the 1 ps run, and the 5 ps setting already exceeds
the chain bench's 2-minute aim.

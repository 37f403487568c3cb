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
A tighter relative tolerance did what a smaller largest step did not. We
ran the chain at tt (schematic, revision 2 chain with its rails strapped,
scratch decks outside CI) against a run at a 1 ps step, reading the skew
between the two edges at stages 0, 8 and so on to 64:

=====================  =========  ===========================  ==========
setting                LSB error  skew error (LSB), worst       analysis
=====================  =========  ===========================  ==========
100 ps, default        -0.35 %    -17.7 % (stage 8)             96 s
10 ps, default         -0.25 %    +12.7 % (stage 64)            73 s
100 ps, reltol 2e-4    -0.02 %    -2.2 % (stage 32)             100 s
100 ps, trtol 1        -0.03 %    +2.8 % (stage 64)             176 s
100 ps, reltol 1e-4    -0.01 %    +0.94 % to stage 56, +1.6 %   194 s
                                  at stage 64
100 ps, gear           -0.73 %    +32 % (stage 64)              163 s
=====================  =========  ===========================  ==========

The reference LSB is 22.24 ps. The chain bench now sets reltol to 1e-4,
which holds every code transition that the range rows reach within 1 % of
an LSB. The composed benches keep the 10 ps setting, because the tighter
tolerance costs them about 2.6 times their chain runs' time; their skew
error reaches 4.4 % of an LSB at stage 32, and stays open in the pending
list. Runs of the detect bench's own chain and whole-detector decks at a
1 ps step (tt, sample 1) left its shift error at 3.48 ps against 3.74 ps,
so that error is not a step artefact.

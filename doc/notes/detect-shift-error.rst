Chain delays follow vbp for the first 2 ns
==========================================

What failed
-----------
At tt the detect bench predicted the -12 % baseline from the +12 % run
shifted by the new chain input times, and missed its own full run by
0.97 ps at the latches around the crossing (limit 0.5 ps). With four
initial-delay elements the miss was 1.0 ps, enough to predict code 18
where the latches read 17. The error builds up over the first 20 stages,
on both chains, and stays flat after that.

Cause
-----
When the two line drivers fire, vbp drops by about 8 mV (684 to 676 mV)
and takes about 3 ns to recover. The drop couples in through the
gate-drain capacitance of each driver's 40-unit starve device (XPS),
whose drain swings as the line charges. The chain edges enter while vbp
is still recovering, so the early stages run slower than the later ones.
In the -12 % state the slow chain starts about 107 ps later and the fast
chain about 108 ps earlier than in the +12 % state, so each chain sees
another part of the recovery, which a time shift cannot follow.

Fix
---
Not made yet. We propose to feed XPS of both drivers from a vbp of their
own (a second P-unit branch of the mirror with its own decoupling), so
that the chain's vbp carries only the chain's load. The detect bench
shows the effect as shift_error_ps.

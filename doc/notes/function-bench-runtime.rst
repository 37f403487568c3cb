Function bench past its time limit
==================================

This note was written on the first cut. The revision 2 detector is slower
still, as its last paragraph says.

What failed
-----------
The function bench at tt ran past its 45-minute limit, and two runs at
the other corners with it. Later, runs of the detect bench were killed by
the kernel when nine of them ran at once.

Cause
-----
With chgtol=1e-16, the event-driven bridges of the co-simulation made
ngspice take 8480 time points over one 80 ns slot, against 3445 without
them and 4470 with chgtol=1e-15. One whole-detector ngspice holds about
2.2 GB, so nine at once fill the machine's 24 GB.

Fix
---
The configuration uses chgtol=1e-15, which keeps the chain's LSB within
0.08 ps of a 1 ps step, and the function bench now takes 25 to 30
minutes a corner with a 60-minute limit. The detect bench runs one
ngspice at a time, so sign-off's eight parallel runs stay near 18 GB.

With the revision 2 cells (about twice the devices per element and the
tap buffers doubled) one corner took over 45 CPU-minutes in the whole run
of make test, past the 25-minute cap of one run, so the bench's limit is
90 minutes and the overrun stands in the pending list (cpu_budget).

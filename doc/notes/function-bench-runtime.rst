Function bench past its time limit
==================================

This note was written on the first cut. The revision 2 detector was
slower still, and the bench has since raised trtol to 3, as the last
paragraphs say.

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
of make test, past the 25-minute cap of one run, so the bench's limit was
raised to 90 minutes and the overrun went into the pending list
(cpu_budget).

The bridges cost more than their own events. Once the circuit holds
XSPICE devices, ngspice lowers trtol from 7 to 1 for the whole circuit,
while the chain's chgtol=1e-15 was first checked at trtol 7. The bench now
sets ``xtrtol=3``, which took a corner on the extracted chain at tt from
33,067 to 19,901 time points and from 31.7 to 20.4 CPU-minutes with the
same codes and decisions. Trtol 7 was faster still but moved one code
(note on the time reversal and step count of the function bench, which
holds the step check and the figures at every corner).

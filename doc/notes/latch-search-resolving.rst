Latch search stopped on a latch still resolving
===============================================

What failed
-----------
In a whole run of make test, three of the first four ss_cold detect
samples stopped with "undecided latch outputs", one or two latches of the
64-latch array sitting between 0.67 and 0.89 V at capture. The nominal
ss_cold run had stopped the same way on its first transient, where every
latch saw equal edges.

Cause
-----
The bisection walks every latch onto its balance point, and the first
transient put the edges of a mismatch-free latch exactly on it. A latch
that close to balance can still be resolving 1 ns after its edges at
ss_cold, and the bench read any level near half supply as a failed run.

Fix
---
The centring transient runs at a skew that every latch decides, the
capture moved from 0.8 to 1.0 ns after the edges, and a latch still
resolving during the search is read by the side of half supply that it
has reached, with a line in the log. All 18 detect samples then ran in the
whole make test of the revision.

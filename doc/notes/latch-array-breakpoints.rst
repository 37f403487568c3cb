Latch search slowed by its own source edges
===========================================

What failed
-----------
At tt sample 2 the latch array of the detect bench took 494 s for ten
transients of 0.9 ns, where the nominal run took 186 s for eleven. Every
transient after the first held about 770 time points against 110.

Cause
-----
The search moves the slow edge of each latch on its own, so after the
centring run the 64 slow sources all switch at different times. Each
edge puts two breakpoints into the transient (start and end of its
50 ps ramp), and ngspice shortens its step after every breakpoint. The
first transient has one edge time for every source, so it runs fast.

Fix
---
Every edge is now the same 50 ps ramp drawn by a B source, and each slow
edge lags the fast one by the voltage on its own skew node, read as ps,
which the search sets with alter. B sources set no breakpoints, so every
transient of the search holds 122 or 123 time points. Two smaller changes
go with it:

- The array saves only the tap and output nodes that the search measures.
  The 192 measurements of a transient took about 1.5 s with every node
  saved and now take 0.03 s.
- The operating point of each transient skips direct Newton. It fails on
  the array at tt, ss_cold and ff_hot and costs 100 iterations, after which
  gmin stepping starts afresh. The operating point came out bit for bit
  the same with and without it at all three corners (sample 1).

The operating point is still solved for each of the nine transients. At tt
sample 2 gmin stepping takes 670 iterations there against 66 at sample 1,
so the search at sample 2 gains less.

Results
-------
CPU of the latch search and time points of each transient, from
``signoff sim signoff/detector.toml detect --corner tt`` with
``--samples 0`` and ``--samples 2``, before and after the change, on the
schematic. The
machine was shared with other runs, and a second pair of searches run side
by side gave 250 s against 72 s at sample 1 and 287 s against 144 s at
sample 2.

========  ==========  =========  ======================  ============
Sample    CPU before  CPU after  Points before           Points after
========  ==========  =========  ======================  ============
0         105 s       65 s       134 to 142              122 to 123
1         270 s       72 s       136, then 793 to 812    122 to 123
2         348 s       134 s      136, then 778 to 796    122 to 123
========  ==========  =========  ======================  ============

Against a transient at a 0.1 ps largest step, the tap skews of three
transients of sample 1 (the centring run, the fifth and the last) were off
by 0.01 to 0.09 ps on average with the B sources and by -0.36 to -0.01 ps
with the pulse sources. The error of the centring run only moves the grid
of the bisection, but that grid decides which bracket of about 0.43 ps
(in tap skew) holds each offset. The old centring run read 0.44 ps short
of the new one at every latch, so single offsets moved by up to 0.43 ps at
sample 1 and 0.51 ps at sample 2, and at sample 0 every offset moved by
0.065 ps. The brackets of the two searches overlap at every latch of
sample 1 but one, which misses by 0.006 ps, and at sample 2 five miss by
at most 0.054 ps.

A reference search at sample 1 with a 0.25 ps largest step and three more
halvings (brackets within 0.065 ps) gave an offset sigma of 1.429 ps. The
old search gave 1.473 ps and an rms error of 0.141 ps per latch, and the new
one 1.398 ps and 0.147 ps. Both are at the limit of the 0.5 ps source
bracket, and the detect figures move within it:

======================  ===============  ===============  ===============
Figure                  Sample 0         Sample 1         Sample 2
======================  ===============  ===============  ===============
dnl_codes               0.0464, same     0.2281, 0.2308   0.3493, 0.3467
inl_codes               0.0799, same     0.3048, 0.3168   0.5064, 0.5086
latch_offset_sigma_lsb  0, same          0.0667, 0.0633   0.0809, 0.0802
alarm_margin_sigma      18.537, 18.520   14.654, 14.632   19.031, 18.914
quiet_margin_sigma      13.176, 13.159   10.078, 10.159   13.496, 13.614
alarm_margin_ps         71.520, 71.455   57.585, 57.498   66.313, 65.906
quiet_margin_ps         50.838, 50.773   39.603, 39.919   47.026, 47.438
======================  ===============  ===============  ===============

Each cell gives the old figure and then the new one. At sample 1 the
probe code probe1_m12 also moved from 33 to 32. Every other figure of the
bench is unchanged.

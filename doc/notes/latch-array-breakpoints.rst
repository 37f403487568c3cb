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
Not made yet. We propose to leave every source at one edge time and set
each latch's skew with a value that makes no breakpoint, such as the
source resistance in front of each driving element on either side. The
search reads the tap node times that each transient measured, so the
control need not be linear in skew.

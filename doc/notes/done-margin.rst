Done margin at ss_cold
======================

What failed
-----------
The controller captures q and done 18 ns after the test edge starts to
rise, and the design's own done_margin row asks for done at least 1 ns
before that in the slowest line state, the heavier line at +12 % with its
reference on. The sweep bench composes done as the drift bench does, from
the latest chain input in the front-end run plus the chain run's own time
from its later input to done. Both slowest states read alike, and the
figures come from the drawn chain's merged extraction with the front end's
schematic cells:

=======  ===================  ========  ========================
corner   done after the edge  margin    run folder
=======  ===================  ========  ========================
tt       13.23 ns             4.77 ns   build/signoff/hC_tt2
ss_cold  17.32 ns             0.68 ns   build/signoff/hC_ss_cold
ff_hot   11.61 ns             6.39 ns   build/signoff/hC_ff_hot
=======  ===================  ========  ========================

At ss_cold and ff_hot the bench stopped at the stepped chain before it
printed its figures, so those figures were composed by hand with the
bench's own functions from the runs' chain and front-end logs. At ss_cold
the unprobed state reads done at 16.99 ns and 100 fF on L1 at 17.34 ns.

In the whole run of make test (``.ci/run`` in a fresh clone of commit
95da225, with the receiver's longer input nfet) the margin read 4.72,
0.66 and 6.31 ns at tt, ss_cold and ff_hot.

Cause
-----
At ss_cold the chain alone takes most of the slot. Its own time from the
later input to done is 15.09 ns there (11.30 ns at tt), and the heavier
line's later receiver edge puts the latest chain input 2.22 ns after the
test edge (1.89 ns with balanced lines). The capture point is fixed by the
controller's slot timing.

Fix
---
None yet, and the row stands in the pending list. The margin can come from
a later capture in the slot or from a shorter chain time at ss_cold, and
both touch rows that are met now (the slot timing of the controller, and
the LSB and energy of the chain).

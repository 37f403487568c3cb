Whole detector without an operating point in one mismatch sample
================================================================

What failed
-----------
In a detect run of the shielded layout's extraction at ss_cold, sample 3
(signoff sim, extracted), the whole-detector deck found no operating
point. Dynamic and true gmin stepping, source stepping and the transient
operating point all failed, so the run stopped and gave no figures. The
chain run and the front-end runs of the same sample had converged.

Cause
-----
Not settled further than this. A rerun of that sample's whole-detector
deck by hand with ``op`` alone failed in the same way. With more gmin and
source steps it ended in a transient operating point whose vbn (1.0737 V)
differed from the other samples' (about 1.086 V), which is the kind of
silent, wrong point that the benches refuse. With 1 Tohm from every node
to ground, true gmin stepping completed at vbn = 1.0854 V. We first took
a node without a DC path in the flat extraction as the likely cause, but
the extraction has none. The failure comes from KLU's refactoring in the
pivot order found at 0 V (note on the chain run without an operating
point in other mismatch draws).

Fix
---
Both configurations set ``rshunt=1e12``, which draws about 2 pA a node.
The rerun of that deck's transient with it ran to the end with done high
at capture. In the whole run of make test on the extraction every one of
the 18 detect samples ran (sample 3 read centre code 29, see the note on
the centre code over mismatch), and the chain bench read 22.96, 23.43 and
24.84 ps, as the chain bench's runs before the shunt had (build/hl_chain).

The shunt did not cure the failure, which came back in the chain run of
other draws. The whole-detector deck is now run again from the chain's
idle levels when gmin and source stepping both fail from 0 V (note on the
chain run without an operating point in other mismatch draws).

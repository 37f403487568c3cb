Driver bias left no room for a cascoded sink
============================================

What failed
-----------
The revision 2 mirror first copied the first cut's input branch (an N unit
under a cascode) into a branch that made vbpd from a diode-connected P unit.
At ss_cold vbpd sat at 0.22 V, so the N unit and its cascode under it came out
in triode. Feeding the cascode gates from P units at vbpd failed as well: the
vc_vbn feed was 3 mV short of its vdsat at ss_cold.

Cause
-----
The P unit (pfet w=2 l=1) needs a vsg of 1.40 V for 10 uA at ss_cold, against
1.36 V at tt and 1.28 V at ff_hot, and its vdsat is about 0.34 V at every
corner. An N unit alone needs about 0.39 V of drain.

Fix
---
- ibias now drives a wide, long reference (w=32 l=8, vdsat about 0.12 V)
  under a cascode that holds its drain near 0.31 V. The vbpd sink is one
  uncascoded copy of it, 95 mV above its vdsat at ss_cold.
- At l=8 the sink stays within 2 % of the reference from 0.22 V to 0.70 V of
  drain, so unit_pd_ua stays between 9.70 and 10.07 uA. A w=8 l=2 sink with
  the reference drain at 0.42 V read 9.50 uA at ss_cold.
- The chain's bias and the cascode gates are fed from an internal vbp made by
  a wide pfet (w=32 l=1), whose vdsat is 0.13 V. vbpd drives the drivers and
  its own decoupling only.

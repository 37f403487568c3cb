Initial delay centre moves at ff_hot
====================================

What failed
-----------
With the initial delay built as a Vernier pre-chain (ten elements of three
N units on the L1 path, ten fast elements of five units on the L2 path,
a tap buffer on every inner node), the chain bench with equal inputs read:

=======  ====  ========
corner   code  LSB (ps)
=======  ====  ========
tt       32    26.0
ss_cold  31    27.5
ff_hot   37    28.9
=======  ====  ========

The centre must stay at 32 +/- 2 at every corner, so ff_hot is 3 codes out.

Cause
-----
t0 cancels the plain-inverter delays only where each element's delay is
charge over current. About a third of the fast element's delay follows
1/I (see the note on the starve unit), and the rest is the fall of the
switched node into the intermediate node, which scales differently for
three and five units. A three-element chain measured the three-unit
element at 2.74, 2.79 and 3.12 LSB above the fast element at ss_cold, tt
and ff_hot, so the ratio moves by 13 % across the corners.

Fix
---
The N unit was shortened to l=1 (see the note on the starve unit), with
twelve lag elements of nine units against twelve fast elements of fifteen.
The chain bench then read code 32 at tt, ss_cold and ff_hot, with an LSB
of 22.2, 22.3 and 25.2 ps (signoff sim, schematic).

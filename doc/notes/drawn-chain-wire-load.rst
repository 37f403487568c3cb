Drawn chain slower than its wire estimates
==========================================

What failed
-----------
The extracted first cut of the drawn chain was about 20 % slower than the
schematic with its wire estimates. The chain bench (run build/int_chain)
read a fast element of 132.0 ps at tt against 110 ps on that schematic, and at
ss_cold done did not rise within the bench's 16 ns. In the detector the
chain starts about 2 ns after the test edge and the controller captures
done 18 ns after it, so at ss_cold every detection would alarm.

Cause
-----
The chain nodes carried about 10 fF of wiring each, where the schematic
estimated 2.5 fF. In the first cut's extraction 6.1 fF of each came from
the two vdd shields (see the note "Chain wires coupled to each other and
to vbn") that ran 0.3 um beside every chain wire over its 22.7 um run
from one column to the next (f20 6.14 fF to vdd of 10.03 fF).

Taking the shields out does not bring the node down to the estimate.
In Magic's sky130 rules the fringe of every metal is 37 to 41 aF/um on
each edge, so a free wire costs about 0.08 fF/um on any layer. The
22.7 um wire alone is then about 1.8 fF, and the element's output, the
drop to the tap buffer and the next element's input add about 3.5 fF.

The starved node (mid) matters more per fF than the chain node. We added
0.5 fF to every mid node of the met4 extraction with the old pmos row
(model, run build/hx_mid05). At ss_cold the fast element slowed by 4.1 ps
and the slow one by 5.0 ps, and done no longer came within the bench's
16 ns. Over 66 slow elements that is about 0.8 ns of done per fF of mid,
against about 0.2 ns per fF of chain node (runs build/hx_v2_ss and
build/hx_chain below).

Fix
---
We made two changes to the layout, and none to the schematic.

- The chain wires run alone on met4, 0.3 um wide, at 10.95 um (fast)
  and 13.45 um (slow), so that 2.2 um lies between them. No shields are
  drawn. The vdd straps and the banks' vbn and vss straps drop to met3
  where they cross the chain wires. Each element's input reaches only
  its own track on met2.
- The element's pmos row is 0.26 um closer to its nmos row (5.04 um
  above the vss rail, from 5.3 um). This shortens the driver's gate poly
  over field and the mid and output li between the rows. The poly
  contacts between the rows keep the 0.235 um to p diffusion that Magic's
  licon.9 rule asks for.

Node loads read from the extractions of the first cut (commit f46d6b9)
and of this revision, in fF:

=======================  =============  =============
node                     first cut      this revision
=======================  =============  =============
f20                      10.03          6.63
s20                      10.11          6.72
a5 (initial delay)       10.04          6.64
b5 (initial delay)       9.98           6.59
f40, s40 (by a bank)     10.21, 10.26   6.83, 6.96
mid of stage 20, fast    1.59           1.46
=======================  =============  =============

Each chain node now couples 0.40 and 0.38 fF to its two neighbours on
the other chain. The fast nodes couple 0.46 fF to vbn and the slow ones
0.20 to 0.32 fF, rising to 0.56 fF beside a bank. The fast and slow
nodes of one stage are balanced within 0.09 fF, and within 0.13 fF
beside a bank.

Results
-------
Chain bench on the merged extraction of this revision (run
build/hx_chain2):

========  ========  ============  ========  ====
corner    mean LSB  fast element  done      code
========  ========  ============  ========  ====
tt        23.03 ps  122.9 ps      11.81 ns  31
ss_cold   23.51 ps  169.9 ps      15.59 ns  31
ff_hot    24.97 ps  102.0 ps      10.28 ns  32
========  ========  ============  ========  ====

With the met4 wires alone and the old pmos row (run build/hx_chain), done
at ss_cold read 15.74 ns. A met3 cut with one shield below the fast wire
(f20 7.72 fF, run build/hx_v2_ss) read 15.96 ns.

Open
----
The revision that followed put one vdd shield halfway between the two
chain wires and moved the latch output away from the slow drop (note
"Extracted chain did not shift rigidly with its input skew"). Each chain
node then carries 7.2 fF, and done at ss_cold reads 15.75 ns (run
build/hl_chain, extracted).

Done at ss_cold is still 1.1 to 1.3 ns later than the 14.5 ns aimed for. The
element's output, the tap drop and the next input hold about 3.5 fF of
each chain node by the rules above, so the chain wiring cannot close the
gap by itself, and mid has to lose part of its load as well.

Of the 1.46 fF on mid, 0.91 fF goes to vss and vdd, most of it from the
driver's four gate fingers over field by the rules above. The drain li
beside those fingers takes 0.25 fF and the switch's tail column 0.16 fF.
Less of it needs a redrawn element, for example a driver with fewer,
wider fingers in a taller row. A shorter stage pitch with the two
elements stacked would also roughly halve the chain wire.

Drawn chain slower than planned
===============================

What failed
-----------
The extracted first cut of the drawn chain was about 20 % slower than the
schematic with its wire estimates. The chain bench (run build/int_chain)
read a fast element of 132.0 ps at tt against the 110 ps planned, and at
ss_cold done did not rise within the bench's 16 ns. In the detector the
controller captures done 18 ns after the test edge and the chain starts
about 2 ns after it, so at ss_cold every detection would alarm.

Cause
-----
The chain nodes carried about 10 fF of wiring each, where the plan
estimated 2.5 fF. In the first cut's extraction 6.1 fF of each came from
the two vdd shields that ran 0.3 um beside every chain wire over its
22.7 um run from one column to the next (f20 6.14 fF to vdd of 10.03 fF).

Taking the shields out does not by itself bring the node down to the
estimate. In Magic's sky130 rules the fringe of every metal is 37 to
41 aF/um on each edge, so a free wire costs about 0.08 fF/um on any layer.
The 22.7 um wire alone is then about 1.8 fF, and the element's output,
the tap drop and the next input add about 3.5 fF more.

Fix
---
The chain wires now run alone on met4, 0.3 um wide, at 10.95 um (fast)
and 13.45 um (slow), so that 2.2 um lies between them. No shields are
drawn. Only the vdd straps and the decoupling banks' vbn and vss straps
cross the chain band, and they drop to met3 where they pass under the
wires. Each element's input now reaches only its own track on met2.

The starved node was not changed. Its 1.59 fF is mostly the driver's gate
poly over field and the driver's drain li beside it, which cannot shrink
without redrawing the element.

Node loads read from the extraction, in fF:

======================  ===========  =============
node                    first cut    this revision
======================  ===========  =============
f20                     10.03        6.72
s20                     10.11        6.80
a5 (initial delay)      10.04        6.72
b5 (initial delay)      9.98         6.67
f40, s40 (by a bank)    10.21, 10.26 6.91, 7.04
mid of stage 20, fast   1.59         1.59
======================  ===========  =============

In this revision each chain node couples 0.40 and 0.38 fF to its two
neighbours on the other chain. The fast nodes couple 0.46 fF to vbn and
the slow ones 0.20 to 0.32 fF, rising to 0.57 fF beside a bank. The
fast and slow nodes of one stage are balanced within 0.08 fF, and within
0.13 fF beside a bank.

Results
-------
Chain bench on the merged extraction of this revision (run build/hx_chain):

========  ==========  ============  =======  ====
corner    mean LSB    fast element  done     code
========  ==========  ============  =======  ====
tt        23.35 ps    124.2 ps      11.93 ns 31
ss_cold   23.79 ps    171.5 ps      15.74 ns 31
ff_hot    25.31 ps    103.2 ps      10.40 ns 32
========  ==========  ============  =======  ====

Open
----
Done at ss_cold is still 1.2 ns later than the 14.5 ns that the
controller's capture allows with margin. A met3 cut without the middle
shield (f20 7.72 fF, run build/hx_v2_ss) read 15.96 ns, so the chain
node costs about 0.2 ns per fF at ss_cold. Even a chain node with no
wiring at all would therefore leave done near 14.3 ns.

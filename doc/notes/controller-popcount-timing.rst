Controller missed setup at the slow corner
==========================================

What failed
-----------
The first routed controller missed setup by 1.77 ns at the slow corner
(ss, 100 C, 1.60 V, maximum RC, 5 % derate). The path ran from the
captured q through a 64-bit popcount, the spread between the count and
first-one codes, and the alarm logic, about 11.3 ns against 10 ns. Moving
the popcount onto the capture edge still left 8.6 ns after a 2 ns input
budget, and missed by 1.18 ns.

Cause
-----
A popcount of 64 bits is about ten full-adder levels deep, which the slow
library cannot pass in one cycle.

Fix
---
The count code exceeds the first-one code by exactly the zeros above the
first one, so the check only has to know whether two such zeros exist.
Two prefix ORs of log depth find them, and the result is registered at
capture with the first-one code. The logic bench passed unchanged (452
checks) and the worst slack over both corners became +0.23 ns.

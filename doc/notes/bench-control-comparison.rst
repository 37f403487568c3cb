Sweep bench ran eleven empty points
===================================

What failed
-----------
The first sweep at tt ran for 23 minutes and printed no code, because
alterparam found no value for the probe capacitance.

Cause
-----
Inside a .control section ngspice reads '>' and '<' in a let expression
as redirection, so the probe value was never computed.

Fix
---
Comparisons in the benches use gt and lt. A short deck with the same
control section and stand-in sources was run before each long bench
afterwards.

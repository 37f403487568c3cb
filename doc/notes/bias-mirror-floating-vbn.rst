Bias mirror operating point fell back to a transient op
=======================================================

This note describes the first cut of the mirror, whose ports were ibias vbn
vbp vdd vss.

What failed
-----------
The first bias run printed a unit N current of about 1 pA. The log showed
singular-matrix warnings at vbn, failed gmin and source stepping, and then
"Transient op finished successfully", and no error was raised.

Cause
-----
ibias and vbn are one net, but the cell had no element joining the two
ports, so vbn floated.

Fix
---
A kit poly resistor (res_high_po, a few kohm) joins the ports inside the
cell. It carries no DC current, so vbn equals ibias, and with the vbn
decoupling it filters kicks from the chain. A zero-volt source served first
and was dropped, since no ideal source may stand inside the IP. The bias bench
now searches its own log after the op and raises an error if a transient
op was started, which voids the run.

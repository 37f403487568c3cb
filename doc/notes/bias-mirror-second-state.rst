Revision 2 bias mirror held off with the current arriving late
==============================================================

What failed
-----------
Without a start-up device, the start-up bench at tt gave an error of 100 %
on the N unit when the 10 uA arrived after the supply had settled. The op
reached the right point, and the case with the current present during the
supply ramp started.

Cause
-----
With no current, vc_ref stays at vss and holds the input and vbp cascodes
off, while vbp stays at vdd and holds the vc_ref feed off. The arriving
current only pulls ibias towards vdd.

Fix
---
A minimum nfet (XM11) runs from vdd to vc_ref with its gate on ibias, as in
the first cut. It lifts vc_ref while ibias is high, and it is cut off once
ibias falls to 0.63 to 0.69 V, below vc_ref (0.96 to 1.04 V). Both start-up
cases now settle within 0.12 % of the op at every corner.

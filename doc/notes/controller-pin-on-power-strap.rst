Controller route stuck next to a power strap
============================================

What failed
-----------
The first cut of back-to-back detections added a fourth service state
that showed a chained result for one cycle. The logic bench passed (528
checks), but the flow bench ran past its 20-minute limit in detailed
routing. The router was left with two or three violations on met3 from
its 5th iteration to its 53rd, when the bench stopped it. Its last report
lists two metal spacing violations between VDD and ``alarm`` and one
non-sufficient metal overlap on ``alarm``, all near (137.5, 22.1) um.

Cause
-----
The pin placer had put ``alarm`` on met3 at the right die edge, at
(137.865, 22.1) um, where it sits against the power grid's VDD stack.
The router cannot move a pin, so the violations stayed. Pins are placed
after a first global placement of the cells, so any change to the netlist
can move them. The flow configuration does not keep pins away from the
power grid. With the previous netlist, ``alarm``, ``pass`` and ``ready``
were placed elsewhere and the route was clean.

Fix
---
We dropped the fourth state. A chained detection now stays in STATE_RUN,
and ``ready`` high in that state means that a chained result is on show,
so the next edge clears it with ``pass`` and ``alarm``. The behaviour at
the ports is the same as the first cut's. A lockstep Icarus run of both
versions over 400,000 cycles of random requests, edges and codes found no
output that differed. With this netlist the pin placer put ``alarm``,
``pass`` and ``ready`` on met2 at the bottom edge. The route had no
violations, and the worst slack over both corners was +0.145 ns (slow
setup, q[22] to ``spread_ok``, a path the change does not touch).

The fix depends on where the pins fall. Until the flow keeps pins off the
power grid, any RTL change can bring the failure back.

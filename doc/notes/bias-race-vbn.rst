Chain bias moves over a race
============================

What failed
-----------
The bias race bench fires the whole detector once from its operating point
at tt and reads vbn against each rail segment's own vss while both drivers
and every chain element fire. The chain's bias moved by 5.7 mV at the
mirror's output, against the 1 mV that the plan allows. It rises by about
0.7 mV/ns through the race and falls back when the race ends.

Cause
-----
Not settled. The move is the same at both ends of the chain, so it is not
the rail's resistance. Adding about 60 pF of MOS decoupling along the
chain's vbn rail (four segments of 15 pF) did not reduce it: the move at
the mirror's output grew to 6.9 mV, and read gate to source on each
segment it was 5.0 mV. A charge pumped in by the starve devices' gate-drain
capacitance would have fallen about sixfold with that capacitance, so the
drift is more likely a current that the mirror's cascode branch or the
chain's own supply current sets while the race runs.

Fix
---
Open, and listed in the pending list. The next step is a transient of the
mirror alone with a current step on vbn, to see which branch moves, and a
race with ideal supplies inside the chain. The added decoupling is still in
the chain, and goes if the cause turns out to lie elsewhere.

Reference switch leakage read as off capacitance
================================================

What failed
-----------
With the charge read 9 ns after the line step, coff_ff came out at 7.6 at
ff_hot against 5.7 at tt.

Cause
-----
With en low the top plate is held at vss, so the off transmission gate
leaks from the line to vss. At ff_hot this is about 0.5 uA, which adds
about 4 fC over 9 ns.

Fix
---
The bench reads the charge 1 ns after each step. The switch settles in
well under 100 ps, and the leakage then adds less than 0.3 fF.

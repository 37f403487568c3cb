Multi-finger devices simulated in the wrong model bin
=====================================================

What failed
-----------
A three-element test chain with the starve devices written as one device
of five fingers (w=5 l=2 nf=5) gave an LSB of 29.1 ps. The same devices
written as five unit fingers gave 22.4 ps. With fingers of w=0.55 l=1,
ngspice stopped on negative Dsub and Vsat in the slow element.

Cause
-----
ngspice picks the kit's binned model by the instance's total width, while
BSIM4 computes the parameters for the width of one finger. A 5 um device
of 1 um fingers lands in the 5 to 7 um bin and extrapolates that bin's
parameters far outside its range.

Fix
---
Every unit-built device is written as one finger of the unit with
``mult=N m=N``, as the kit's own netlists do. ``m`` multiplies the device,
and ``mult`` scales the kit's mismatch to N units. The line driver's
starve device, the receiver and every chain element follow this rule.

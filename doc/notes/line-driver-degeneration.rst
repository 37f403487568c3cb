Line driver too slow with its switch on the supply side
=======================================================

What failed
-----------
The first line driver put its switch between vdd and the starve device.
The line took 2.5 ns instead of about 0.6 ns to reach mid-swing at tt, so
the code moved 13 codes for 40 fF, about 3 fF per code.

Cause
-----
The P unit runs in moderate inversion at 10 uA. The switch dropped about
40 mV, and the starve device's source and body effect lost that much gate
drive, which cut its current to about a third.

Fix
---
The starve device keeps its source on vdd and the switch sits between it
and the line. Its drain junction (about 90 fF) then shares charge into the
line when the switch closes, a step of about 0.45 V that is the same on
both lines and scales with the supply. The driver was widened to 60 P
units, and the slow element set to 3.2 units against the fast element's
4, which gave 5 fF per code at tt in the first whole-detector run.

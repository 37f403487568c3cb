Resolution too coarse with the real bias mirror
===============================================

What failed
-----------
With 60 P units in each line driver the sweep at tt read 10.0 fF per
code, against about 5 fF per code in a first deck that held vbp on an
ideal 30 pF capacitor.

Cause
-----
When a driver's switch closes, the drain of its 360 um starve device
falls from vdd to the line, and its gate-drain charge pulls vbp down.
The mirror's own decoupling is a few pF, so the starve devices carry
more than their share for a few ns and the line delay grows less with
capacitance.

Fix
---
The drivers were cut to 40 P units, which moved the sweep to 6.5 to 7 fF
per code over the corners. The kick is still there (about 8 mV on vbp,
read by the detect bench) and sets the shift error of the detect bench,
so a driver whose starve gate does not see its drain swing stays open.

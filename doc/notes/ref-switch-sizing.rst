Reference switch too slow with a minimum enable inverter
=========================================================

What failed
-----------
The first cut (minimum enb inverter, single-finger nfet w=2 and pfet w=4,
40 fF MIM) gave ron_ohm of 1350 at tt and 2010 at ss_cold.

Cause
-----
The line edge couples into the pfet gate, and the minimum enb inverter
could not hold enb low, so the pfet was partly off during the edge.

Fix
---
- The enb inverter is now nfet w=2 and pfet w=4.
- The pfet of the transmission gate has two fingers with the shared drain on
  the line side, which keeps the off load down.
- A try with a switch wide enough for 700 ohm at ss_cold (nfet w=4, pfet
  w=14) added about 22 fF of its own charge, and shrinking the MIM to 18 fF
  to hold the total at 40 fF was rejected, because the reference must be the
  40 fF MIM. The switch was brought back to nfet w=2 and pfet w=6, about
  1 kohm, whose RC of about 40 ps is small against the line edge.

Note that cref_ff is the MIM plus the switch's own charge, so it reads above
40 fF. The calibration measures whatever the reference is, so only the
alarm threshold moves with it.

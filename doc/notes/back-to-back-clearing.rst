Chain not cleared between back-to-back slots at ss_cold
=======================================================

What failed
-----------
The controller document said that the falling bench edge clears the chain
latches. In a whole-detector run at ss_cold (ss, 1.62 V, 0 C, res and cap
high) on the drawn chain's extraction, with the controller in d_cosim, the
chain did not clear in any back-to-back slot: the calibration's second and
third slots and every streamed detection. The latches above about stage
50 kept the previous slot's state and done stayed high from the previous
slot. No decision went wrong in that run (calibration b 32, c1 38, c2 25,
an unprobed bus passed, 40 fF on either line alarmed). At tt and ff_hot the
whole chain cleared. That run was a scratch run of the whole detector made
outside CI, its folder was not kept, and it was not repeated for this note.

Cause
-----
Each element's return edge is pulled up by its small unstarved pfet (XPU,
w=0.6), about 0.36 ns a stage at ss_cold, against about 0.17 ns a stage for
the starved race edge. The next race starts 11 ns after the falling edge
and overtakes the reset wave near stage 49 to 50.

Fix
---
No circuit change, since no requirement is missed. The controller
document's Timing and Detection sections now say that only a slot after an
idle slot is cleared in full, and that the done check applies only to such
a slot. No bench follows the reset wave.

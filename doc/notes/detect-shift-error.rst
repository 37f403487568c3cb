Chain times do not shift rigidly with the input skew
====================================================

The composed benches run the chain once at a reference line state and shift
its tap times to every other state's chain inputs. The detect bench checks
this on the -12 % baseline, the state furthest from the +12 % reference run,
as shift_error_ps (at most 0.5 ps at the latches around the crossing).

What failed
-----------
In the whole run of the schematic before this change the shift error was
0.07 to 4.6 ps over the 18 samples (3.66 ps at tt, sample 1), and the sweep's
composition error 0.20, 0.24 and 0.18 LSB at tt, ss_cold and ff_hot. The
first cut had read 0.97 ps from the drivers' kick on a shared vbp, which
the drivers' own vbpd removed in revision 2.

Cause
-----
We took detect's own decks from that run (tt, sample 1, schematic) and
reran the chain deck by hand. Two parts showed.

- The chain run took its edges from kit buffers. Run at the detector's
  own input skew (-108 ps), its tap skews still missed the detector's by
  2.5 ps at every stage, from stage 0 on. The buffers' edges are sharper
  than the receivers', and the chain inputs take less Miller charge from
  them (3.6 fF read as the input load, 6.7 fF behind a receiver).
- The rest grows along the chain. The run at +203 ps, shifted, predicts the
  run at -108 ps within 0.3 ps at stage 0 and misses it by 2.8 ps at stage
  64. It stayed with the bias mirror's output buffered by an ideal source
  (3.0 ps at stage 64) and with 5 pF of rail decoupling in each segment
  (3.0 ps), and fell to 1.2 ps at stage 64, and within 0.5 ps up to stage
  48, with the chain's rail straps at 1 mohm. The race current lifts each
  segment's vss through its strap, vbn follows through its decoupling and
  then settles back to the mirror through the 50 ohm vbn segments, so the
  starve devices' Vgs drifts over the race, and a chain that runs later
  sees another part of that drift. This is the same move that the bias
  race bench reads as bias_vbn_move.

Between the segments, 5 kohm turned the error round (+1.9 ps at stage 64)
and 500 ohm held it within 0.3 ps up to stage 56. We did not take a
resistor tuned between two effects, since it would need confirming at every
corner, and the capacitance-only extraction of the drawn chain holds no
resistors.

Fix
---
The chain run now fires the front end at the reference line state and
takes the receivers' own edges through its ammeters, and each receiver in
the front-end run carries its own chain input's measured load (the drawn
chain's two inputs differ by about 0.9 fF, which a shared load turned into
2.5 ps of skew). Runs of the schematic with signoff sim:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - detect shift_error_ps, tt sample 1
     - 3.66
     - 2.61
   * - detect composition_error_lsb, tt sample 1
     - 0.175
     - 0.124
   * - sweep composition_error_lsb, tt / ss_cold
     - 0.20 / 0.24
     - 0.135 / 0.138

The part that grows along the chain is open, with bias_vbn_move, so
detect_shift_error stays pending. In the whole run of make test on the
drawn chain's extraction, which holds no rail resistors, the shift error
read 0.25 to 0.51 ps at tt, 0.66 to 0.92 ps at ss_cold and 0.74 to 1.04
ps at ff_hot, and the composition error 0.011 to 0.037 LSB.

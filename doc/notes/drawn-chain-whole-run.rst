Whole run on the extracted chain misses rows the schematic met
==============================================================

What failed
-----------
The whole ``make test`` of this branch in a fresh clone (``.ci/run``, 8
cores, 45 minutes, 291 CPU-minutes) simulated the merged extraction of the
drawn chain (wires alone on met4) in every row that holds the chain. It
ended in SIGNOFF FAIL on four rows that the schematic with wire estimates
had met:

- sweep_composition read 0.31, 0.26 and 0.28 LSB at tt, ss_cold and
  ff_hot, against 0.25 (schematic: 0.20, 0.24 and 0.17).
- detect_composition read up to 0.28 LSB at ss_cold (sample 6).
- centre_code read 29 at tt and 28 at ss_cold in samples 3 and 5, against
  30 to 34. The chain bench's unprobed code is 31, 31 and 32, one code
  below the schematic's 32.
- function_corners gave no value at ss_cold. The run printed three right
  decisions and b = 31, but its log holds "time reversal in Icarus Shim
  VPI" errors from the controller's co-simulation, so the run counts as
  failed.

Its other figures, extracted: resolution 7.01, 6.64 and 7.40 fF per code,
end codes 17..45, 16..46 and 19..45, DNL at most 0.36, 0.63 and 0.24 codes,
drift 2 codes at every corner with no false alarm and no miss, energy
40.6 pJ at tt.

Cause
-----
The extracted chain's delays followed the other chain's timing, so it did
not shift rigidly with the input skew, which is what the composition
assumes. Two couplings did it: the two met4 chain wires, about 0.4 fF a
node each way, and the latch output track beside the slow element's drop
to its tap, 0.375 fF. The first cut of the layout, with shields, read
0.19 LSB at tt on the sweep and 0.05 to 0.11 LSB on two detect samples,
but its chain was slower still (done 16.7 ns at ss_cold).

The centre was low for two reasons. The sin pin's wire was 12.5 um longer
than fin's, which made sin cross 11 ps late from equal drivers, and t0
measured from the inputs was 740.5 ps at tt, against 748.5 ps with the
shield and equal pins (scratch chain runs at tt). The initial
delay's a and b nodes were loaded like the stage nodes within 0.13 fF,
so their load was not the cause. The note "Extracted chain did not shift
rigidly with its input skew" gives the runs.

Fix
---
One vdd shield runs on met4 between the two chain wires, the latch output
track is kept off the slow drop, and both input pins are equal stubs
beside their first elements (same note). On that layout the sweep reads a
composition error of 0.07, 0.15 and 0.12 LSB at tt, ss_cold and ff_hot
(run build/hl_sweep, extracted). The detect bench at ss_cold reads a
composition error of 0.03 to 0.22 LSB over five samples, and centre codes
from 28 to 34 (run build/hl_detect, extracted). Sample 3 found no
operating point. A rerun of that sample's whole-detector deck by hand with
1 Tohm from every node to ground found it by gmin stepping, so both
configurations now set rshunt=1e12. Sample 5 reads 28
from mismatch in the front end and the chain, so centre_code stays open.

The time reversal came from the controller model's 10 ps delay and is
fixed in the function bench (note on the time reversal and step count of
the function bench).

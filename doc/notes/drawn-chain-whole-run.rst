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
Not settled. The composition error grew after the shields were taken off
the chain wires, which raised the coupling between the two chains to about
0.4 fF a node each way and to vbn to about 0.5 fF: a chain whose delays
depend on the other chain's timing does not shift rigidly with the input
skew, which is what the composition assumes. The first cut of the layout,
with shields, read 0.19 LSB at tt on the sweep and 0.05 to 0.11 LSB on two
detect samples, but its chain was slower still (done 16.7 ns at ss_cold).
The centre falls because the extracted pre-chain paths are not loaded alike
with the stage nodes, so t0 is about one code short.

Fix
---
Open. The layout needs the chain wires shielded from each other without the
first cut's load, for example a shield between the two chains only, and the
pre-chain re-centred on the extraction. The time reversal came from the
controller model's 10 ps delay and is fixed in the function bench (note on
the time reversal and step count of the function bench).

Time reversal and step count of the function bench
===================================================

What failed
-----------
In the whole run on the extracted chain, the function bench at ss_cold
printed three right decisions and b = 31, but its log held "XSPICE time
is behind vtime" and three "time reversal in Icarus Shim VPI" errors at
140.05 ns, so the run counted as failed. The same bench also took 30 to
35 CPU-minutes a corner on the schematic and more on the extraction,
against the cap of 25 minutes for one run.

Cause
-----
The controller's registers change on the clock edge itself, and d_cosim
runs Icarus only after ngspice has accepted a step. When a change lands
further back inside the accepted step than the model's delay (10 ps),
d_cosim cannot send it out with that delay. It rejects the step instead
and sets a breakpoint a third of the delay after the change. At the clock
edge that opens slot 4, Icarus had run to 140.0606 ns, and ngspice then
cut the repeated step once more, to 140.0514 ns, behind Icarus's time.
Icarus cannot go back, so the controller's state after that point is not
to be trusted, even though the decisions came out right.

The step count comes mostly from trtol. Once the circuit holds XSPICE
devices, ngspice lowers trtol from 7 to 1 for the whole circuit (log line
"Reducing trtol to 1 for xspice 'A' devices"), while the chain's step
setting, chgtol=1e-15 with a 100 ps largest step, was first checked at
trtol 7 (note on chain delays with a coarse largest step). At trtol 1 the
run at ss_cold on the extraction took 25,503 time points, of which 7,311
were rejected, at 3.6 Newton iterations a point. Matrix load, which is the
device evaluation, took 74 % of the analysis time, factoring 11 % and
solving 2 %. The time a point (0.053 to 0.064 s) barely moves with the
settings, so only fewer points help.

Fix
---
The changes are in the function bench only:

- The d_cosim delay is 200 ps. It stands for the controller's
  clock-to-output delay, and it must stay above the largest step. Every
  change raised inside an accepted step is then sent out after that step,
  and no step is cut back behind Icarus. The controller's outputs now
  reach the bridges 190 ps later than before, well inside the 2 ns from
  the clock edge to the test edge and to the reads of the results.
- ``set xtrtol=3`` before ``tran`` raises trtol to 3, and the log reads
  "Override trtol to 3 for xspice 'A' devices". The time points go as
  about one over the square root of trtol.

Step check
----------
We ran the deck that signoff writes, with ``rusage all`` added, on the
extracted chain at several settings. Every run has the 200 ps delay,
chgtol=1e-15 and three right decisions, and no log holds a time reversal
or any other error. The trtol 7 runs at tt are from the confirmation run
in build/hf_function, which prints no point count.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - trtol
     - Largest step
     - Time points (rejected)
     - CPU
     - b, L1, L2
     - Energy
   * - build/scratch/fine
     - ss_cold
     - 1
     - 25 ps
     - 27,514 (6,960)
     - 24.7 min
     - 31, 37, 25
     - 27.132 pJ
   * - build/scratch/ref
     - ss_cold
     - 1
     - 100 ps
     - 25,503 (7,311)
     - 23.1 min
     - 31, 37, 25
     - 27.132 pJ
   * - build/scratch/x7
     - ss_cold
     - 7
     - 100 ps
     - 9,943 (2,427)
     - 11.1 min
     - 31, 37, 25
     - 27.165 pJ
   * - build/scratch/ref_tt
     - tt
     - 1
     - 100 ps
     - 33,067 (9,556)
     - 31.7 min
     - 31, 37, 26
     - 40.557 pJ
   * - build/scratch/x3_tt
     - tt
     - 3
     - 100 ps
     - 19,901 (5,450)
     - 20.4 min
     - 31, 37, 26
     - 40.595 pJ
   * - build/hf_function/spec/function/tt
     - tt
     - 7
     - 100 ps
     - 9,469 accepted
     - 14.8 min
     - 31, 37, **25**
     - 40.655 pJ

At trtol 7 the code with 40 fF on L2 at tt fell from 26 to 25, so the
bench uses trtol 3, which holds every code of the trtol 1 runs. At trtol 3
the energy moves by 0.09 % at tt against trtol 1 and by 0.07 % at ss_cold
against the 25 ps run (27.152 pJ in the confirmation run below). No
trtol 1 run with the 200 ps delay was made at ff_hot. There the codes
match the whole run before the fix, and the energy is 0.13 % above it.

Figures
-------
``signoff sim signoff/detector.toml function --corner tt,ss_cold,ff_hot
--samples 0 -j 2 --out build/hf_function3`` on the extracted chain, trtol
3. The CPU time was read from the process while it ran.

.. list-table::
   :header-rows: 1

   * - Corner
     - b, L1, L2
     - Decisions
     - Energy
     - Accepted time points
     - CPU
   * - tt
     - 31, 37, 26
     - 3
     - 40.60 pJ
     - 14,451
     - 19.7 min
   * - ss_cold
     - 31, 37, 25
     - 3
     - 27.15 pJ
     - 11,370
     - 14.9 min
   * - ff_hot
     - 32, 37, 26
     - 3
     - 59.11 pJ
     - 16,018
     - 21.0 min

The three corners take 55.6 CPU-minutes together. The whole run on the
extracted chain before the fix (trtol 1, 10 ps delay, note on the whole
run on the extracted chain) read 31, 37, 26 at tt, 31, 37, 25 at ss_cold
and 32, 37, 26 at ff_hot, with 40.6 pJ at tt and 59.03 pJ at ff_hot.
The energy row is still missed at tt (40.6 pJ against 25 pJ) and stays
in the pending list.

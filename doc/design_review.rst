Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind
of failure, and worked through by hand calculation with the kit's Liberty
tables and mismatch constants. A second reading of the plan added cases
R1 to R5. The plan's second revision, after the first circuit, was read the
same way and added cases 12 to 16, and its third revision, after the drawn
chain, added cases 17 to 21. Case 22 came from a start-up run of the
mirror with the detector's own load on vbn. We keep each fault that held,
its fix and the run that covers it. Where a run is not built yet, the
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The chain starved from a fixed current while the line delay follows
       the driver's own transistors moves the resolution from about 3.8 to
       9 fF per code over the corners. A calibration at one supply and
       temperature then misses a probe, or alarms on nothing, at another.
     - blocker
     - The race edge of both drivers, the receivers, t0 and every chain
       element are starved from one mirror of the bench's 10 uA.
     - sweep (resolution at each corner); drift bench not built yet
   * - 2
     - A NAND latch loads its tap more when its edge arrives first, so
       arrival times shifted from one run to another state miss by several
       ps around the crossing.
     - blocker
     - A tap buffer, identical on both chains, sits between every tap and
       its latch. The -12 % baseline is run in full to check the shift.
     - detect (shift error row)
   * - 3
     - Latch decision offset was left out of DNL, INL and the margins. At
       minimum size it reaches several ps against a 11 ps LSB.
     - major
     - Tap buffers and latch inputs sized for an offset near 0.7 ps. Each
       sample bisects a 64-latch array of the same cells for its offsets.
     - detect (dnl, inl, margins, latch offset row)
   * - 4
     - About 140 starved transitions lie on the two paths to a mid-chain
       latch, so the jitter is 2 to 3 ps, not 1 ps, and a threshold of two
       codes leaves too little quiet margin at the fast corner.
     - major
     - T = max(3, floor(shift/2)). Jitter is estimated from .noise on single
       elements held at their trip point, divided by the slew and scaled by
       the square root of the transition count.
     - detect (alarm_40ff, quiet_12pct)
   * - 5
     - Nothing tied the controller's slot to the bench edge. A slot one cycle
       late reads cleared latches, one cycle early reads an unsettled chain.
     - major
     - A slot counter free-running from reset, requests held to the slot
       boundary, and the gated edge sampled by the controller, so a slipped
       slot alarms.
     - logic bench (slipped and mid-slot requests), function
   * - 6
     - A probe landed before power-up is calibrated in, and every detection
       then passes.
     - major
     - A baseline stored at production test, compared with each fresh
       baseline (stored_b, stored_valid).
     - not built yet (pending)
   * - 7
     - One forced q wire hides a probe from the first-one encoder.
     - major
     - The count of ones is compared with the first one, and ``done`` from
       the chain's far end catches undecided latches.
     - logic bench (forced ones, bubbles, all zeros, all ones)
   * - 8
     - The function deck with 40 ns slots at a fixed 10 ps step runs past
       the 30 minute limit of one run.
     - major
     - Start from the operating point, 30 ns slots, a largest step held
       apart from the print step. Circuit faults aim at the short chain
       bench.
     - function bench minutes, CI wall time in the README
   * - 9
     - The range budget used 32 codes and 88 fF. With 31 usable codes and
       the cap-high reference, a +12 % sample at 4 fF per code overflows.
     - major
     - Budget against 100 fF, 31 codes and the cap-high reference, with the
       resolution held near 5 to 6 fF per code.
     - sweep (range rows), detect (quiet_12pct)
   * - 10
     - The locked rows sit in a configuration of kind models, so resolution,
       DNL and INL would pass on the schematic after the chain is drawn.
     - major
     - The drawn chain gets its layout key and a configuration of kind
       analog.
     - the detector's rows simulate the drawn chain's extraction, and its
       own configuration checks DRC, LVS, its LSB, three code transitions
       and a planted layout fault
   * - 11
     - A plain NMOS cascode leaves the vbp branch in triode at the slow,
       cold corner with 1.62 V.
     - minor
     - Wide-swing cascode with its cascode gates from separate diodes.
     - bias bench (headroom row at every corner)
   * - 12
     - A starve device beside the switched node turns on at every firing
       and ends in triode, taking its gate charge from vbn. About 150
       firings a slot drained vbn by 56 mV even with 10 pF added, and the
       LSB grew along the chain.
     - blocker
     - Starve devices at the rail and the switch beside the switched node,
       with the node between them at most a quarter of the switched node.
     - bias race bench (vbn move over a whole race, every corner), 1.6 mV
       at tt against 1 mV with the rails strapped at every segment, pending
   * - 13
     - Whole-detector transients for function, sweep, drift and detect
       came to 240 to 300 CPU-minutes before flow and layout, past what a
       2-core CI finishes in 120 minutes, and one function run passed the
       25 minute cap.
     - blocker
     - Whole-detector transients serve the function rows only. Sweep and
       detect compose front-end runs per line state with the chain's
       tap-output times at one reference skew, and check the composition
       against a few whole-detector states of their own.
     - CPU table in the README from the CI log, composition error rows;
       a function corner now fits the cap of one run, but make test is
       still over its budget, pending
   * - 14
     - With T = 3 and a centre that wanders 2 codes over supply and
       temperature, a calibration at one end of the range and a detection
       at the other alarms unprobed or misses a probe.
     - major
     - The unprobed code is held within 1 code over supply and temperature
       at fixed process and mismatch, with S = 2 codes. The stored
       baseline later became an offset in fF (case 21), and the fallback
       to about 5 fF per code was withdrawn.
     - drift bench; it reads 2 to 4 codes of drift, with false alarms and
       misses, because the LSB follows the supply and the line delay per
       fF does not, and a finer resolution would not help (pending)
   * - 15
     - A drift bench that reruns the whole detector per temperature resets
       the controller, which recalibrates at the new temperature, so its
       rows pass whatever the drift.
     - major
     - Each supply and temperature state is composed in its own analysis
       and the controller's rule for b, T and S is applied to the codes.
       The starve current cut to a third is an expected-alarm row.
     - drift bench (the starved case alarms at every corner)
   * - 16
     - A 20 fF sweep grid cannot show a 25 fF threshold or a 15 fF band,
       and checks the model only every three codes.
     - minor
     - The sweep is composed at steps of 5 fF on each line, with a few
       whole-detector points checking the composition.
     - sweep bench
   * - 17
     - A starve device that keeps its area while its current is halved
       holds the node under the switch at vss in triode, and its channel
       charge comes off the switched node when the switch closes. A trial
       stepped the switched node to 0.70 V within 30 ps, halved the LSB
       and cut the share of the delay that follows 1/I from 48 to 22 %.
     - blocker
     - The starve area is scaled with its current. At half area the
       current error is 0.8 %, within the matching budget.
     - stage bench with the switched node's step and the 1/I share at tt
       and at 1.62 V 85 C, not built yet (pending)
   * - 18
     - At ss_cold with L2 at +12 % and its reference on, ``done`` comes
       about 17.4 ns after the test edge against the capture at 18 ns. An
       LSB of 32 ps with the line coefficient raised to match would bring
       it to 18.9 ns, and every slot would alarm.
     - blocker
     - The LSB stays within 20 to 30 ps. An own row holds ``done`` at
       least 1 ns before the capture in the slowest line state at every
       corner. A fourth clock cycle in the slot is the way to a larger LSB.
     - sweep bench (done_margin row at every corner)
   * - 19
     - A NAND latch read directly from the chain nodes slows the winning
       node by 3.3 ps, so the stage LSB reads 23.2 or 29.7 ps by race
       order, and a chain run shifted from +12 % to -12 % misses the
       composition by far more than 0.25 LSB.
     - major
     - The tap buffers stay, halved, and identical on both chains. A
       direct latch is taken only where both race orders give LSBs
       within 1 %.
     - stage bench in both race orders, not built yet (pending)
   * - 20
     - A monotonic row on composed codes could not fail, since a composed
       code only grows with the skew, and composing 200 states a sample
       for it would have cost about 200 CPU-minutes.
     - major
     - Reversals are counted where they can arise: in the front end's
       skew at every sweep point on either line, and in the drawn chain
       with its own latches stepped across one transition at 0.1 LSB.
     - sweep bench (monotonic row at every corner), a test with a planted
       reversal in each kind of record, CPU table in the README
   * - 21
     - With the baseline stored as a code and S = 4 codes, a 40 fF probe
       landed before power-up is calibrated in across supply and
       temperature, because the baseline at +12 % moves by 3 codes between
       1.62 V 85 C and 1.98 V 0 C.
     - major
     - The baseline is stored as an offset o = 80 fF (b - 32)/(c1 - c2)
       from each calibration's own gain and compared with S = 15 fF.
     - drift bench (stored_false_alarms and stored_misses rows); the
       controller's RTL takes the rule when it is completed (pending)
   * - 22
     - A calibration on reset release races while the chain's 60 pF on vbn
       still charges from 10 uA, and fails or stores a baseline read at the
       wrong LSB.
     - major
     - A documented wait of 14 us before the start-up calibration.
     - startup (startup_settle row)
   * - R1
     - With a stored baseline and 12 % imbalance, a centre drift of two
       codes and a resolution 15 % finer after a supply change put the
       fresh baseline exactly T away from the stored one, so an unprobed
       chip alarms for good.
     - major
     - The stored-baseline comparison gets its own tolerance, above the
       baseline drift over supply, temperature and mismatch and below a
       40 fF probe's shift, with a drift row that sets stored_valid.
     - not built yet (pending)
   * - R2
     - DNL and INL on the drawn chain would take latch offsets from a
       schematic array, so alternating row orientations that shift
       decisions by 4 ps would pass.
     - major
     - Offsets are to be measured on the extracted tap buffers and latches
       with their in-array wiring, and some code transitions confirmed at
       the extracted chain's q outputs.
     - transitions bench on the drawn chain's configuration: three
       predicted transitions bracketed on the extracted chain's own
       latches within 0.25 LSB at tt; the detect bench's latch search
       still takes the cells' schematics
   * - R3
     - ``ready`` was undefined, so a host could take the previous pass as
       the result of a new detection.
     - major
     - Accepting a request clears ``ready`` and ``pass`` on the same clock
       edge, and both stay low until that request's result is valid.
     - logic bench (handshake checks)
   * - R4
     - Reset released exactly on the clock edge that opens slot 0 leaves
       the slot phase to clock-tree skew, one cycle wrong.
     - major
     - The benches release ``rst_n`` half a cycle before that edge, and the
       controller document tells integrators to do the same. Recovery and
       removal are to be part of the flow's slack.
     - function bench timing; flow not built yet (pending)
   * - R5
     - Setting ``fire`` a cycle ahead of the slot means it changes at the
       previous slot's capture edge, 1 ns before the bench edge falls, and
       a glitch reaches the lines.
     - major
     - ``fire`` and the reference enables change only on the slot's opening
       edge, 2 ns before the bench edge.
     - logic bench, function

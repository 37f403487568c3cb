# pukeko-watch

pukeko-watch is a probing detector for the key bus of a secure element on SKY130. It watches two 400 fF key-bus lines and raises an alarm when a microprobe of 40 fF lands on either of them. The technique is the calibratable Vernier delay-line attack detector. A test edge is driven down both lines at once, a 64-stage Vernier delay line of current-starved elements turns the difference of their arrival times into a thermometer code, and a start-up calibration against two switched 40 fF MIM references sets the alarm threshold from the chip's own femtofarads per code.

```
edge ─►[edge_gate]─┬─►[line_driver 1]─ l1_out ══ L1 ══ l1_in ─► rx1 ─► fin ┐
        fire ──────┘   [ref_switch 1]                                     ├─►[vernier_chain: initial_delay ─► 64 stages]─► q1..q64, done ─►[detector_ctrl]─► alarm, pass, pf1
                   └─►[line_driver 2]─ l2_out ══ L2 ══ l2_in ─► rx2 ─► sin ┘          ▲ vbn
                       [ref_switch 2]        ibias 10 uA ─►[bias_mirror]── vbn to receivers and chain, vbpd to the drivers alone
```

Every delay that sets the code is a charge moved by a current mirrored from the 10 uA bias. Each chain element is a starved inverter, whose starve device sits at vss and whose switch sits beside the switched node, followed by a plain inverter that gives the chain node a sharp edge. The fast, slow and lag elements differ only in their count of N units (15, 12 and 9 fingers of w=0.42 l=1 at 10 uA each). The initial delay is a Vernier pre-chain of twelve lag elements on the L1 path against twelve fast elements on the L2 path, so it holds the L1 edge back by about 32 LSB at every corner. The line drivers charge their lines through 26 P units on vbpd, a mirror branch of its own. Capacitance on L1 raises the code and capacitance on L2 lowers it, and balanced lines give code 32. The chain's vdd and vss rails must be strapped to the macro's met4 grid at least every 17 stages (about 200 um); fed from one end, the race current moves the starve bias by 5 mV.

## Results

The figures below come from the whole `make test` of this revision in a fresh clone (`.ci/run`, 8 cores, an empty HOME), with the configuration's solver setting (`klu chgtol=1e-15 rshunt=1e12`) unless a bench sets its own; other runs are named where they are used. Every bench that holds the chain (chain, sweep, detect, drift, function, bias_race and the chain's own configuration) simulates the drawn chain's extraction, capacitance only, with Magic's parallel transistors merged. The stage, bias, start-up and reference-switch benches hold no chain and simulate the cells' schematics. "Limit" is the specification's or, for own rows, the design's budget. That run ended in SIGNOFF OPEN: every failing row is in `signoff/pending`.

| row | figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| chain_lsb (own) | mean LSB of the chain, extracted | 20 to 30 ps | 22.96 ps | 23.43 ps | 24.84 ps | chain |
| centre (chain bench) | code with equal chain inputs, extracted | 32 +/- 2 | 32 | 32 | 33 | chain |
| done | chain decided after the edge, extracted | at most 16 ns | 11.9 ns | 15.8 ns | 10.4 ns | chain |
| stage_lsb (own) | LSB of one stage, schematic cells | 20 to 30 ps | 22.5 ps | | | stage |
| stage_lsb_spread (own) | sigma over mean of the stage LSB, 30 samples, schematic cells | at most 0.12 | 0.092 | | | stage |
| decision_offset (own) | sigma of the tap and latch offset, 30 samples, schematic cells | at most 0.06 LSB | 0.063 LSB (missed) | | | stage |
| resolution | fF per code | 4 to 10 | 7.01 | 6.60 | 7.37 | sweep |
| range_minus, range_plus | codes at 100 fF on L2 and on L1 | at least 1, at most 63 | 18, 46 | 17, 47 | 19, 46 | sweep (whole-detector points) |
| sweep_composition (own) | composed against whole-detector skews | at most 0.25 LSB | 0.038 | 0.054 | 0.030 | sweep |
| dnl, inl | largest DNL and INL over samples 1 to 6 | 0.7 and 2 codes | 0.41 and 0.51 | 0.64 and 0.78 | 0.27 and 0.41 | detect |
| alarm_40ff, quiet_12pct | smallest margins over the jitter, samples 1 to 6 | at least 3 sigma | 13.5 and 11.1 | 19.2 and 12.7 | 9.7 and 9.8 | detect |
| latch_offset (own) | sigma of the 64 decision offsets, samples 1 to 6 | at most 0.06 LSB | 0.051 to 0.074 (missed) | 0.077 to 0.121 (missed) | 0.034 to 0.047 | detect |
| detect_composition (own) | composed against the whole detector at -12 %, samples 1 to 6 | at most 0.25 LSB | 0.011 to 0.023 | 0.020 to 0.032 | 0.023 to 0.037 | detect |
| detect_shift_error (own) | shifted chain times against the whole detector's, samples 1 to 6 | at most 0.5 ps | 0.25 to 0.51 ps (missed) | 0.66 to 0.92 ps (missed) | 0.74 to 1.04 ps (missed) | detect |
| centre_code (own) | unprobed code at 0 % imbalance, samples 1 to 6 | 30 to 34 | 30 to 33 | 29 to 34 (missed) | 31 to 34 | detect |
| jitter | rms skew between a detection and its baseline, estimate from .noise, samples 1 to 6 | | 3.3 to 4.4 ps | 2.7 to 3.5 ps | 4.2 to 5.4 ps | detect |
| startup | largest unit-current error after power-up, schematic | at most 5 % | 0.10 % | 0.09 % | 0.11 % | startup |
| bias_headroom (own) | smallest vds above vdsat in the mirror, schematic | at least 50 mV | 145 mV | 95 mV | 164 mV | bias |
| bias_unit_n, bias_unit_pd (own) | unit currents, schematic | 9.5 to 10.5 uA | 10.14, 9.92 | 10.02, 9.70 | 10.21, 10.07 | bias |
| bias_vbn_move (own) | vbn against ground at the chain over a race | at most 1 mV | 1.8 mV (missed) | 1.6 mV (missed) | 2.1 mV (missed) | bias_race |
| reference_off_load (own) | open switch load on a line, schematic | at most 8 fF | 2.99 fF | 3.16 fF | 3.03 fF | ref_switch |
| function_typical, function_corners | right decisions of 3 | at least 3 | 3 | 3 | 3 | function |
| energy | supply energy of one detection slot, back to back | at most 25 pJ | 40.9 pJ (missed) | | | function |
| drift_code (own) | largest move of the unprobed code between 1.62 V 85 C and 1.98 V 0 C | at most 1 code | 3 (missed) | 2 (missed) | 3 (missed) | drift |
| drift_false_alarms, drift_misses (own) | unprobed alarms and 40 fF misses across the two states | 0 and 0 | 1 and 0 (missed) | 0 and 0 | 2 and 1 (missed) | drift |
| drift_starved (own) | the bias cut to a third alarms, done after the edge | alarms | 26.3 ns | 27.1 ns | 26.5 ns | drift |

The composed benches (sweep, detect, drift) run the chain once at a reference line state and shift its tap times to each other state's chain inputs from the front-end runs. The chain run fires the front end at that state and takes the receivers' own edges, and each receiver in the front-end runs carries its own chain input's measured load. With kit buffers in place of the receivers the composed skews had missed the whole detector's by about 2.5 ps from stage 0 on. The part of the shift error that is left grows along the chain with the race current's lift of each rail segment, which the capacitance-only extraction does not hold (notes on the chain times that do not shift rigidly with the input skew and on the extracted chain that did not shift rigidly).

In an earlier whole run three of the first four ss_cold samples stopped, each on one or two latches of the latch search still resolving at capture; the search now reads such a latch by the side of half supply that it has reached. In a run of the shielded layout one ss_cold sample found no whole-detector operating point, which 1 Tohm from every node to ground (`rshunt=1e12`) mends.

The function bench (reset, calibration, then three detections back to back: unprobed, 40 fF on L1, 40 fF on L2, with the controller through d_cosim) runs seven slots. A detection request held high on the edge that ends a slot chains the next detection into the next slot, so `det_req` held high gives one result a slot (doc/controller.rst). In the whole run it calibrated to b = 32 at every corner, read 32 unprobed, 38 with 40 fF on L1 and 26, 26 and 27 with 40 fF on L2 at tt, ss_cold and ff_hot, and made all three decisions right at each corner. A detection slot took 40.9 pJ at tt (27.4 pJ at ss_cold and 59.5 pJ at ff_hot, where the row does not apply; 36.5 pJ at tt in the earlier whole run on the schematic with wire estimates). The controller's d_cosim model has a 200 ps delay, which stands for its clock-to-output delay and lies above the 100 ps largest step, so that no step is cut back behind the co-simulator's time, and the bench sets trtol 3 where ngspice would lower it to 1 for the whole circuit once it holds XSPICE devices. Against trtol 1 on the extraction that kept every code and moved the energy by 0.09 % at tt, with about 0.6 of the time points (note on the time reversal and step count of the function bench).

The energy row reads one detection slot of the back-to-back run: the middle detection's slot, which holds the race, one slot of bias and the previous detection's reset wave in place of its own (the reset wave that the return edge sends down the chain ends in the next slot), less the bench's own 10 uA reference branch. The first cut's 19.5 pJ was read over a slot that left out the end of the reset wave. No sizing of this element, tap buffer and latch meets both the energy and the matching rows: the sizings tried and their figures are in the note on energy per detection, and the row stands in the pending list. This revision must not be released until the energy is met.

The step check compared the chain at tt against a 1 ps step (scratch decks of the chain bench's own netlist, schematic, outside CI; `make bench-chain_step` runs the same comparison). With reltol 1e-4, which the chain bench now sets, the LSB moved by -0.01 % and the skews at stages 0 to 56, which time the code transitions, by at most 0.94 % of an LSB (1.6 % at stage 64); the default tolerance had left them up to 18 % off. The composed benches keep the configuration's tolerance and a 10 ps largest step, which moved the skews by up to 4.4 % of an LSB at stage 32 and 12.7 % at stage 64, because reltol 1e-4 would cost their chain runs about 2.6 times the time. That stays open (note on the code transition moving with the largest step). The transitions bench's own step check (`signoff sim signoff/vernier_chain.toml transitions_step`, by hand, on the extraction of the layout before the shield) moved the transition at stage 18 by 0.003 LSB against every run at a 1 ps step, and the function bench's trtol 3 kept every code against trtol 1 (notes on the code transitions of the extracted chain and on the function bench's step count).

`make jitter-check` ran 16 fast elements with seeded noise currents sized from .noise, on the schematic in the previous session: the estimate was 0.706 ps and the transient gave 0.845 ps, a ratio of 1.20, so the estimate held within 30 % for the white part. The flicker part is integrated from 1 Hz, which assumes the once-a-second recalibration that the controller does not do yet.

Crossed corners were run once outside CI with `signoff sim` (`--at vdd=... --at temp=...` on the locked corners, and a scratch configuration with tt at resistors and capacitors high and low). Before the chain's rails were strapped, the chain bench read an LSB of 21.4 ps and code 34 at ss with 1.98 V and 85 C, 21.2 ps and code 32 at ff with 1.62 V and 0 C, and 22.1 ps and code 32 at tt with resistors and capacitors at either end. The reference switch's off load stayed between 2.8 and 3.1 fF. The bias and start-up benches held every row there too (headroom at least 131 mV, unit currents 9.78 to 10.03 uA, start-up error at most 0.11 %, on the first revision 2 unit). With the chain's rails strapped at every segment, the sweep bench then read 6.28 fF per code, end codes 17 and 49, code 33 unprobed and a composition error of 0.20 LSB at ss with 1.98 V and 85 C, and 6.82 fF per code, 17 and 46, code 32 and 0.21 LSB at ff with 1.62 V and 0 C. The bias race bench read 2.1 and 1.4 mV there, over its 1 mV as at the locked corners. Nothing else failed, but code 34 in the chain bench is at the edge of the centre's 32 +/- 2. On the shielded layout's extraction the chain bench read an LSB of 22.28 ps, code 34 and done 11.65 ns at ss with 1.98 V and 85 C, and 22.03 ps, code 32 and done 12.24 ns at ff with 1.62 V and 0 C (`signoff sim` with `--at`, outside CI). The resistor and capacitor ends were not run again on the extraction, whose chain holds no kit resistor or capacitor. The detect and function benches were not run at crossed corners.

### Drift

The drift bench (`benches/drift.py`) composes each supply and temperature state in its own runs, calibrates at 1.62 V and 85 C and detects at 1.98 V and 0 C and the reverse, at +12 % and -12 % imbalance with and without 40 fF probes, and applies the controller's rule to the codes, with `done` judged at the capture 18 ns after the test edge. In the whole run, on the extraction, the unprobed code moved 3, 2 and 3 codes at tt, ss_cold and ff_hot against 1, with 1, 0 and 2 false alarms and one miss at ff_hot (the 40 fF probe on L1 at +12 %, calibrated hot and detected cold). With the bias cut to a third, done came 26.3 to 27.1 ns after the edge and every corner alarmed. The LSB follows the supply and the temperature while the line delay per fF does not, and the chain's own centre moves between the two states. Reading the line at a supply-scaled trip did not help in 21 receivers, and a finer resolution would make the drift larger in codes (notes on the resolution moving with supply and temperature and on the chain's centre).

### Drawn chain

The chain, with its initial delay, latches, `done` gate and vbn decoupling, is drawn by `layout/vernier_chain.py` as a row of 78 columns of 25 um (12 of the initial delay, then the dummy stages and the 64 stages) with the decoupling banks above it. The chain wires run on met4 with a vdd shield halfway between them, so that neither chain's delays follow the other's timing, the latch output track passes under the slow element's drop below a vss plate, and both input pins are equal stubs beside their first elements. The fast and slow nodes are loaded alike within 0.16 fF. `signoff run signoff/vernier_chain.toml` passes DRC, LVS (2,618 devices and 70 ports), extraction (capacitance only) and the planted layout fault, and its own rows read the extracted chain's LSB at tt (22.95 ps) and check three code transitions that the detect bench's method predicts against the extracted chain's own latches (at most 0.235 LSB from the prediction to the far end of a 0.23 LSB bracket, at stages 18, 33 and 45; note on the code transitions of the extracted chain).

Magic writes each starve unit and finger as a transistor of its own, and ngspice holds about 0.85 MB for each, so a run of the raw extraction held 5.3 GB. `make extracted` merges the parallel transistors into instances with `m` and `mult` (the kit scales mismatch by 1/sqrt(mult)), keeps every capacitor, and both configurations name that netlist with the cell's `extracted` key, which sign-off matches against the schematic. The detector's configuration simulates it wherever the chain appears.

Before the shield, the extraction did not shift rigidly with the input skew: the two chains coupled 0.4 fF a node to each other, and the latch output coupled 0.375 fF onto the slow node, so the sweep's composition error read 0.26 to 0.31 LSB and the function bench at ss_cold ran into the co-simulation's time reversal. The notes on the extracted chain that did not shift rigidly, on the whole run of the extraction and on the function bench's time reversal give the figures. The extracted chain is about 13 % slower than the schematic with its former wire estimates (110 ps a fast element at tt), mostly from the element's switched node and the 25 um stage pitch, which is twice the planned one (note on the drawn chain's wire load). The detect bench's latch search and the stage bench take the element, tap buffer and latch from the cells' schematics, since the extraction is flat. `doc/vernier_chain_layout.png` shows the last delay column, the first stages and the start of a decoupling bank, drawn by `layout/render.py`.

## Cost

The whole `make test` of this revision in a fresh clone with an empty HOME (`.ci/run`, 8 cores) took 55 minutes and 265 CPU-minutes by the shell's own count (261 user, 4 system), against the 200 CPU-minutes that a 2-core CI machine can afford. The table sums each bench's runs from the start and end times of their run folders in that run; every run is one single-threaded ngspice at a time, and up to eight ran side by side, so the minutes hold some waiting on a shared core.

| bench | runs | minutes |
|---|---|---|
| detect | 18 | 114 |
| function | 3 | 60 |
| drift | 3 | 27 |
| sweep | 3 | 17 |
| chain (and its planted fault) | 3 + 4 | 10 + 11 |
| transitions (drawn chain's configuration) | 1 | 11 |
| stage | 33 | 8 |
| bias_race | 3 | 6 |
| chain (drawn chain's row), DRC, LVS and its layout fault | 4 | 5 |
| flow | 1 | 3 |
| logic, bias, startup, ref_switch | 10 | under 1 |

A detect sample takes about 6.3 minutes on the extraction, about two each for the chain run, the latch search and the whole-detector check. A function corner takes 15 to 21 minutes, within the 25-minute cap of one run, since the co-simulation's delay and trtol were set (note on the time reversal and step count of the function bench). make test is still over its budget, which stands in the pending list (cpu_budget).

## Use

`make` runs the function bench at typical through `signoff sim`. `make test` runs the tests: the pytest cases of the measurement code, the controller's co-simulation check, then draws the chain and writes its simulated netlist (`make extracted`: the layout script, `signoff extract`, and the merge of Magic's parallel transistors), then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending`. Other corners and benches run with `make bench-NAME CORNER=ss_cold`. Three benches are run by hand and recorded here, not in CI: `make bench-chain_step` (the step check of the chain against a 1 ps step), `signoff sim signoff/vernier_chain.toml transitions_step --corner tt --samples 0` (the same for a code transition of the extracted chain) and `make jitter-check` (a seeded transient-noise run of 16 fast elements against the .noise estimate).

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), with ngspice 45, Icarus Verilog 13, Verilator, Magic and netgen from `/usr/local/bin`, and a Python with the klayout module (`$PYTHON_EXE`) for the layout script. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is printed at the end of `make test`.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| layout/ | the klayout.db script that draws the chain (`make layout`) and the script that renders its picture |
| rtl/ | the calibration controller and its co-simulation wrapper |
| benches/ | ngspice decks, the shared bench fixture, and the command benches that fill deck templates and compose their figures |
| pukeko/ | measurement code (codes, composition, resolution, DNL and INL, margins, the controller's alarm rule, jitter, ngspice logs) and the merge of the extraction's parallel transistors |
| tests/ | pytest cases, controller benches, planted faults |
| signoff/ | the detector's and the drawn chain's configurations, the locked limits and the pending list |
| doc/ | controller, design review, notes on design failures |

## Controller flow

`bash benches/flow.sh` runs the kit's stock OpenROAD flow (sky130hd) on `rtl/detector_ctrl.sv` and takes the controller to a routed block in about six minutes on 2 cores, in `build/flow/`. The flow repairs the slow and fast corners together, and the final layout is then timed once per corner with parasitics from the kit's calibre rules.

| corner | Liberty | parasitics |
|---|---|---|
| slow | ss_100C_1v60 | max |
| fast | ff_n40C_1v95 | min |

The clock period is 10 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty, and cells and nets carry a 5 % derate. Every input is driven by a buf_4. Port delays count from the mean clock arrival at the registers.

| ports | min (ns) | max (ns) | load |
|---|---|---|---|
| cal_req, det_req, stored_b, stored_valid | 0.2 | 2.0 | |
| q, done | 1.0 | 2.0 | |
| edge_seen | 1.0 | 3.0 | |
| rst_n (from the falling edge) | 0.2 | 2.0 | |
| fire, ref1_en, ref2_en | 0.0 | 8.0 | 20 fF |
| pf1, alarm, pass, ready | 0.0 | 2.0 | 10 fF |

The script ends with `worst_slack_ns`, the smallest setup, hold, recovery or removal slack over both corners, and `route_violations`.

## References

- M. Weiner, Hardening Digital Circuits against Invasive Attacks with On-Chip Delay Measurements, doctoral thesis, Technical University of Munich, 2020. Chapter 4 (The Calibratable Lightweight Invasive Attack Detector) and Section 2.4 (Electrical Model of Probes).
- S. H. Moghadas Tabatabaei Zavareh, Sensors for Data Bus Protection, doctoral thesis, Technical University of Munich, 2024. Chapter 4 (Enhancing Security Measures Against Microprobing Attacks).

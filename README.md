# pukeko-watch

pukeko-watch is a probing detector for the key bus of a secure element on SKY130. It watches two 400 fF key-bus lines and raises an alarm when a microprobe of 40 fF lands on either of them. The technique is the calibratable Vernier delay-line attack detector. A test edge is driven down both lines at once, a 64-stage Vernier delay line of current-starved elements turns the difference of their arrival times into a thermometer code, and a start-up calibration against two switched 40 fF MIM references sets the alarm threshold from the chip's own femtofarads per code.

```
edge ─►[edge_gate]─┬─►[line_driver 1]─ l1_out ══ L1 ══ l1_in ─► rx1 ─► fin ┐
        fire ──────┘   [ref_switch 1]                                     ├─►[vernier_chain: initial_delay ─► 64 stages]─► q1..q64, done ─►[detector_ctrl]─► alarm, pass, pf1
                   └─►[line_driver 2]─ l2_out ══ L2 ══ l2_in ─► rx2 ─► sin ┘          ▲ vbn
                       [ref_switch 2]        ibias 10 uA ─►[bias_mirror]── vbn to receivers and chain, vbpd to the drivers alone
```

Every delay that sets the code is a charge moved by a current mirrored from the 10 uA bias. Each chain element is a starved inverter, whose starve device sits at vss and whose switch sits beside the switched node, followed by a plain inverter that gives the chain node a sharp edge. The fast, slow and lag elements differ only in their count of N units (15, 12 and 9 fingers of w=0.42 l=1 at 10 uA each). The initial delay is a Vernier pre-chain of twelve lag elements on the L1 path against twelve fast elements on the L2 path, so it holds the L1 edge back by about 32 LSB at every corner. The line drivers charge their lines through 26 P units on vbpd, a mirror branch of its own, and each line ends in a starved receiver whose input nfet (w=8 l=0.6) sets its trip. Capacitance on L1 raises the code and capacitance on L2 lowers it, and balanced lines give code 32. The chain's vdd and vss rails must be strapped to the macro's met4 grid at least every 17 stages (about 200 um); fed from one end, the race current moves the starve bias by 5 mV.

The controller calibrates at start-up with three slots (no reference, then the 40 fF reference on L1, then on L2), keeps the baseline code b and the thresholds from the two reference codes, and alarms when a detection leaves the band around b (doc/controller.rst). The start-up calibration must start at least 14 us after the supply and the 10 uA bias are present, while vbn settles. A baseline stored at production test is compared as an offset in fF, o = 80 fF (b - 32)/(c1 - c2), with a tolerance of 15 fF. The drift bench applies that rule today; the RTL does not take it yet.

The macro holds no feedback amplifier, so no stability row applies. The bias mirror's wide-swing cascode has a second stable state, which the start-up row covers. The supply ramps from 0 V in 10 us and in 20 ns with the bias current present from the start, and in 10 us with the bias arriving 2 us later, and every mirrored unit current must settle within 5 % of its operating point. The same bench loads vbn with the chain's 60 pF of decoupling and reads how long the unit currents take to come within 0.5 %, which sets the wait before the start-up calibration.

## Results

The figures below come from one whole `make test` of this revision (`.ci/run` in a fresh clone of commit cb67097, 8 cores, an empty HOME, `../shared` beside it). Every bench that holds the chain (function, sweep, detect, drift, chain, bias race) simulates the drawn chain's merged extraction, capacitance only, with the other blocks as schematics with wire estimates; signoff's own table labels these rows "on the schematic" because it does not count the project's merge as an extraction. The stage, bias, start-up, reference-switch and receiver benches hold no chain and simulate the cells' schematics, and the detect bench's latch search takes the tap buffers and latches from the cells' schematics. No figure comes from the model yet. Mismatch rows give the range over samples 1 to 6. The detector's configuration ended in SIGNOFF OPEN, with every failing row on the pending list, and the drawn chain's configuration in SIGNOFF PASS, with DRC, LVS, the extraction, its two rows and the layout fault. Every figure in the table but the two start-up rows, whose bench changed in between, read the same in the earlier whole run of commit 95da225.

| row | kind | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|---|
| function_typical, function_corners | spec | at least 3 right decisions | 3 | 3 | 3 | extracted chain, controller in d_cosim | function |
| energy | spec | at most 25 pJ at tt | 41.2 pJ (missed) | (27.1) | (59.9) | extracted chain | function |
| resolution | spec | 4 to 10 fF/code | 7.23 | 7.03 | 7.53 | extracted chain | sweep |
| range_minus, range_plus | spec | at least 1, at most 63 | 18, 46 | 18, 46 | 19, 46 | extracted chain, whole detector | sweep |
| monotonic | spec | 0 reversals | 0 | 0 | 0 | extracted chain with its own latches | sweep |
| dnl | spec | at most 0.7 code | 0.25 to 0.41 | 0.36 to 0.64 | 0.18 to 0.27 | extracted chain | detect |
| inl | spec | at most 2 codes | 0.24 to 0.51 | 0.34 to 0.77 | 0.23 to 0.41 | extracted chain | detect |
| alarm_40ff | spec | at least 3 sigma | 12.5 to 18.0 | 18.2 to 25.3 | 9.6 to 13.6 | extracted chain | detect |
| quiet_12pct | spec | at least 3 sigma | 10.6 to 13.8 | 13.5 to 19.1 | 9.5 to 12.2 | extracted chain | detect |
| jitter (printed, no row) | | estimate from .noise | 3.3 to 4.4 ps | 2.7 to 3.5 ps | 4.3 to 5.4 ps | extracted chain | detect |
| startup | spec | at most 5 % | 0.096 % | 0.083 % | 0.105 % | schematic | startup |
| model_agreement, threshold, band | spec | 1 code, 25 fF, 15 fF | not built | | | model | sweep |
| logic_bench, logic_reset | spec | 0 | 0, 0 | | | RTL | logic |
| flow_slack, flow_violations | spec | at least 0 ns, 0 | 0.145 ns, 0 | | | routed controller | flow |
| chain_lsb | own | 20 to 30 ps | 22.96 | 23.43 | 24.84 | extracted chain | chain |
| centre code of the chain alone (printed) | | 32 +/- 2 | 32 | 32 | 33 | extracted chain | chain |
| done of the chain alone (printed) | | | 11.9 ns | 15.8 ns | 10.4 ns | extracted chain | chain |
| stage_lsb | own | 20 to 30 ps | 22.72 | 22.52 | 25.96 | schematic | stage |
| stage_lsb_spread | own | at most 0.12 | 0.092 | | | schematic, 30 samples | stage |
| decision_offset | own | at most 0.06 LSB | 0.063 (missed) | | | schematic, 30 samples | stage |
| startup_settle | own | at most 14 us | 13.43 | 13.62 | 13.81 | schematic | startup |
| receiver_trip | own | at most 10 mV | 6.32 mV | | | schematic, 30 samples | receiver |
| bias_headroom | own | at least 50 mV | 146 | 95 | 164 | schematic | bias |
| bias_unit_n, bias_unit_pd | own | 9.5 to 10.5 uA | 10.14, 9.92 | 10.02, 9.70 | 10.21, 10.07 | schematic | bias |
| bias_vbn_move | own | at most 1 mV | 1.84 (missed) | 1.58 (missed) | 2.11 (missed) | extracted chain | bias_race |
| reference_off_load | own | at most 8 fF | 2.99 | 3.16 | 3.03 | schematic | ref_switch |
| detect_shift_error | own | at most 0.5 ps | 0.27 to 0.65 (missed) | 0.93 to 1.11 (missed) | 0.96 to 1.22 (missed) | extracted chain | detect |
| latch_offset | own | at most 0.06 LSB | 0.050 to 0.074 (missed) | 0.077 to 0.121 (missed) | 0.034 to 0.047 | schematic latches, extracted LSB | detect |
| detect_composition | own | at most 0.25 LSB | 0.011 to 0.030 | 0.041 to 0.050 | 0.033 to 0.042 | extracted chain | detect |
| centre_code | own | 30 to 34 | 32 to 33 | 31 to 34 | 32 to 33 | extracted chain | detect |
| sweep_composition | own | at most 0.25 LSB | 0.024 | 0.077 | 0.029 | extracted chain | sweep |
| done_margin | own | at least 1 ns | 4.72 | 0.66 (missed) | 6.31 | extracted chain | sweep |
| drift_code | own | at most 1 code | 2 (missed) | 2 (missed) | 3 (missed) | extracted chain | drift |
| drift_false_alarms, drift_misses | own | 0 and 0 | 0 and 1 (missed) | 0 and 0 | 2 and 1 (missed) | extracted chain | drift |
| drift_starved | own | alarms | alarms, done 26.4 ns | 27.2 ns | 26.6 ns | extracted chain | drift |
| stored_false_alarms, stored_misses | own | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | extracted chain | drift |
| drawn_chain_lsb | own | 20 to 30 ps at tt | 22.95 ps | | | extracted chain | chain (drawn chain's configuration) |
| drawn_chain_transitions | own | at most 0.25 LSB at tt | 0.235 LSB | | | extracted chain | transitions |

The energy row applies at tt only; the figures at the other corners are printed for reference. Every missed row stands in `signoff/pending` with its best figure and its recorded attempts. The design failures behind the missed rows and the history of the figures are in doc/notes: energy per detection (revision 2), the decision offset, the bias race, the shift error of the composed chain, the resolution and the centre moving with supply and temperature (drift), the done margin at ss_cold, and the centre code over mismatch, which the receiver's longer input nfet now holds within 31 to 34. The composed benches (sweep, detect, drift) run the chain once at a reference line state and shift its tap times to each state's chain inputs from front-end runs, and each checks itself against whole-detector states of its own (the composition rows). The monotonic row counts reversals of the front end's skew at every sweep point and of the drawn chain's own latches raced across the transition nearest the unprobed code in steps of at most 0.1 LSB (note on code reversals on the sweep bench). The function bench runs reset, calibration and three detections back to back (unprobed, 40 fF on L1, 40 fF on L2) with the controller in d_cosim (notes on the function bench's time reversal and fired slots). The crossed corners were run by hand outside CI (note on the crossed corners).

## Use

| command | what it does |
|---|---|
| `make` | draws the chain, extracts it and merges its parallel transistors if needed, then runs the function bench at typical through `signoff sim` (about 20 CPU-minutes on an idle machine; 47 minutes from a fresh clone on a loaded one) |
| `make test` | the pytest cases of the measurement code, the controller's co-simulation check, the drawn chain and its simulated netlist, then `signoff run` whole on each configuration in `signoff/`, then `signoff/pending` |

`make` exits non-zero while a row of the function bench is missed (energy, in the pending list), after printing every row. Other benches and corners run with `make bench-NAME CORNER=ss_cold`, and the detect bench on another mismatch draw with `make detect-seed SEED=3 CORNER=ss_cold`. Three benches are run by hand and recorded in the notes, not in CI: `make bench-chain_step` (the chain against a 1 ps step), `signoff sim signoff/vernier_chain.toml transitions_step --corner tt --samples 0` (a code transition of the extracted chain against a 1 ps step) and `make jitter-check` (a seeded transient-noise run of 16 fast elements against the .noise estimate; in a run by hand on the schematic before the chain was drawn, the estimate was 0.706 ps and the transient 0.845 ps, so the estimate held within 30 % for the white part; it has not been run on the extraction).

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), with ngspice 45, Icarus Verilog 13, Verilator, Magic and netgen from `/usr/local/bin`, and a Python with the klayout module (`$PYTHON_EXE`) for the layout script. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is printed at the end of `make test`.

## Cost

The whole `make test` above took 91 minutes on 8 cores and 493 CPU-minutes by the shell's own count (486 user, 7 system), the drawn chain's configuration included. That is well over the 200 CPU-minutes that a 2-core CI machine can afford, and the budget stands in the pending list (cpu_budget). Every run is one single-threaded ngspice at a time, and eight ran side by side for most of the first hour, which slows each run about twofold in CPU time too (memory bandwidth). The table sums each bench's runs from the first and last file times of their run folders in that run, so the minutes hold that contention. The drawn chain's row adds signoff's own times for DRC, LVS and the extraction.

| bench | runs | one run holds | longest run (min) | minutes | limit (min) |
|---|---|---|---|---|---|
| detect | 18 (6 samples at 3 corners) | chain run, front end, latch search, whole detector, noise | 17.2 | 211 | 40 |
| function | 3 | seven slots of the whole detector with the controller | 43.9 | 117 | 90 |
| sweep | 3 | chain run, front end, 5 or 6 stepped races, whole detector at two points | 27.0 | 69 | 60 |
| drift | 3 | chain and front end in each of two states, starved chain | 10.1 | 30 | 35 |
| chain | 3 | the chain alone over one slot | 5.2 | 15 | 15 |
| stage | 33 (30 samples at tt, 3 corners) | one stage between its neighbours | 0.4 | 11 | 5 |
| bias_race | 3 | the whole chain and both drivers firing | 2.6 | 7 | 10 |
| flow | 1 | the controller through the stock OpenROAD flow | 5.7 | 6 | 20 |
| planted circuit fault | 3 | the chain bench on a patched copy | | 6 | |
| logic, bias, startup, ref_switch, receiver | 40 | | under 1 | 1 | 5 to 10 |
| drawn chain's configuration | DRC, LVS, extraction, chain, transitions, layout fault | | 15.3 (transitions) | 26 | 15 to 35 |

Each bench's limit is at least three times its longest run on an otherwise idle core, which is about half the loaded figure above. Under this load the function runs (32 to 44 minutes) and the sweep at ss_cold (27 minutes) passed the 25 minutes that one run may take, and a detect sample took 8 to 17 minutes against the 3.3 that the plan allows. These stand in the pending list with the CPU budget.

## Drawn chain

The chain, with its initial delay, latches, `done` gate and vbn decoupling, is drawn by `layout/vernier_chain.py` as a row of 78 columns of 25 um (12 of the initial delay, then the dummy stages and the 64 stages) with the decoupling banks above it. The chain wires run on met4 with a vdd shield halfway between them, so that neither chain's delays follow the other's timing. The latch output track passes under the slow element's drop below a vss plate, and both input pins are equal stubs beside their first elements. On the shielded layout's extraction the fast and slow nodes are loaded alike within 0.16 fF (note on the extracted chain that did not shift rigidly). `doc/vernier_chain_layout.png` shows the last delay column, the first stages and the start of a decoupling bank, drawn by `layout/render.py`.

`signoff run signoff/vernier_chain.toml` runs DRC, LVS, the extraction (capacitance only), the planted layout fault and the chain's own rows. Magic writes each starve unit and finger as a transistor of its own, which held 5.3 GB in one ngspice, so `make extracted` merges the parallel transistors into instances with `m` and `mult` (the kit scales mismatch by 1/sqrt(mult)) and keeps every capacitor. Both configurations name that netlist with the cell's `extracted` key, and every bench that holds the chain simulates it. The detect bench's latch search and the stage bench take the element, tap buffer and latch from the cells' schematics, since the extraction is flat, and the transitions row checks three predicted code transitions on the extracted chain's own latches.

The notes hold the drawn chain's history: the coupling between the unshielded chains and the latch output (note on the extracted chain that did not shift rigidly), the wire load of the 25 um pitch (note on the drawn chain's wire load), the memory of the raw extraction and the transitions bench.

## Repository

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| layout/ | the klayout.db script that draws the chain (`make layout`) and the script that renders its picture |
| rtl/ | the calibration controller and its co-simulation wrapper |
| benches/ | ngspice decks, the shared bench fixture, and the command benches that fill deck templates and compose their figures |
| pukeko/ | measurement code (codes, composition, resolution, DNL and INL, margins, the controller's alarm rule and stored offset, code reversals, jitter, ngspice logs), the chain's idle levels for a failed operating point, and the merge of the extraction's parallel transistors |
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

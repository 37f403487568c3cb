# pukeko-watch

pukeko-watch is a probing detector for the key bus of a secure element on SKY130. It watches two 400 fF key-bus lines and raises an alarm when a microprobe of 40 fF lands on either of them. The technique is the calibratable Vernier delay-line attack detector. A test edge is driven down both lines at once, a 64-stage Vernier delay line of current-starved elements turns the difference of their arrival times into a thermometer code, and a start-up calibration against two switched 40 fF MIM references sets the alarm threshold from the chip's own femtofarads per code.

```
edge ─►[edge_gate]─┬─►[line_driver 1]─ l1_out ══ L1 ══ l1_in ─►[initial_delay]─► fin ┐
        fire ──────┘   [ref_switch 1]                                               ├─►[vernier_chain 64]─► q1..q64, done ─►[detector_ctrl]─► alarm, pass, pf1
                   └─►[line_driver 2]─ l2_out ══ L2 ══ l2_in ───────────────────► sin ┘        ▲ vbn vbp
                       [ref_switch 2]            ibias 10 uA ─►[bias_mirror]── vbn vbp to drivers, receivers, t0 and chain
```

Every delay that sets the code is a charge moved by a current mirrored from the 10 uA bias: the race edge of both line drivers, the receivers, the initial delay and every chain element. Capacitance on L1 raises the code and capacitance on L2 lowers it. Balanced lines give about code 32.

## Results

We ran each bench below once with `signoff sim` on the schematic (no layout exists yet), with the configuration's solver setting (`klu chgtol=1e-15`). "Limit" is the specification's or, for own rows, the design's budget. Each whole-corner figure also comes out of `make test` in CI, whose log holds the final values.

| row | figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| function_typical, function_corners | right decisions of 3 | at least 3 | 3 | 3 | 3 | function bench, schematic, `make test` in a fresh clone |
| energy | supply energy of one slot | at most 25 pJ | 19.5 pJ | | | function bench, schematic, `make test` in a fresh clone |
| resolution | fF per code | 4 to 10 | 6.69 | 6.94 | 6.20 | sweep bench, schematic |
| range_minus | code at 100 fF on L2 | at least 1 | 18 | 27 | 9 | sweep bench, schematic |
| range_plus | code at 100 fF on L1 | at most 63 | 48 | 56 | 42 | sweep bench, schematic |
| chain_lsb (own) | mean LSB of the chain | 12 to 18 ps | 13.7 ps | 15.2 ps | 13.9 ps | chain bench, schematic |
| bias_headroom (own) | smallest vds above vdsat | at least 50 mV | 141 mV | 70 mV | 140 mV | bias bench, schematic |
| bias_unit_n, bias_unit_p (own) | unit currents | 9.5 to 10.5 uA | 10.02, 9.96 | 9.98, 9.98 | 10.01, 9.93 | bias bench, schematic |
| reference_off_load (own) | open switch load on a line | at most 8 fF | 3.0 fF | 3.2 fF | 3.0 fF | ref_switch bench, schematic |
| logic_bench | failed checks of 452 | 0 | 0 | | | logic bench, Verilator, behavioural q source |
| logic_reset | unknown outputs after reset | 0 | 0 | | | logic bench, Icarus |
| flow_slack | worst setup, hold, recovery or removal slack | at least 0 ns | 0.231 ns (slow and fast corners together) | | | flow bench, routed controller |
| flow_violations | detailed-route violations | 0 | 0 | | | flow bench |
| dnl, inl | largest DNL and INL | 0.7 and 2 codes | 0.04 and 0.14 without mismatch, 3.16 and 2.93 over samples 2 to 6 | stops | stops | detect bench, schematic |
| alarm_40ff, quiet_12pct | margins over the jitter | at least 3 sigma | 10.6 and 6.50 without mismatch, 3.89 and 3.37 over samples 2 to 6 | stops | stops | detect bench, schematic |
| detect_shift_error, latch_offset (own) | shift check, offset spread | 0.5 ps, 0.7 ps | 0.97 ps and 0 without mismatch, 1.34 ps and 9.5 ps over samples 2 to 6 | stops | stops | detect bench, schematic |
| model_agreement, threshold, band | | | not built | | | |

At tt the function bench calibrated to b = 25, read 25 unprobed, 32 with 40 fF on L1 and 19 with 40 fF on L2, so both probes alarmed. The initial delay was then lengthened from four to five elements, which moved the unprobed code of the sweep to 33 at tt. With five elements the function bench calibrated to b = 41 at ss_cold and b = 25 at ff_hot, and made all three decisions right at both. Its energy at ff_hot was 26.2 pJ, where the specification sets no limit.

In the whole `make test` run in a fresh clone, 11 of the 18 detect runs stopped (tt sample 1, every ss_cold sample and three ff_hot samples), where latch offsets fell outside the bisection bracket of 40 ps, decided against the order of their skews, or left a latch undecided at capture. The tt figures above are samples 2 to 6 of that run. The latch offsets are the design's present weakness: the tap buffer trips in the slow, starved tail of the chain node's edge, about 85 ps after its crossing, so a few ps of mismatch become tens of ps of offset. Every detect row stands open in `signoff/pending` with these figures. The jitter is an estimate from .noise on single elements held at their trip point, integrated from 1 GHz to 100 GHz, because ngspice has no periodic noise analysis.

The whole `make test` in a fresh clone with an empty HOME took 51 minutes on this 8-core machine and ended in SIGNOFF OPEN with 15 of 22 rows met, the planted fault caught, and the seven open rows listed in `signoff/pending`. In that run the function bench calibrated to b = 32, 41 and 25 at tt, ss_cold and ff_hot, read 38, 47 and 32 with 40 fF on L1 and 25, 35 and 17 with 40 fF on L2, and made all three decisions right at each corner.

Each bench's wall time on this 8-core machine, one run at tt with other runs beside it: function 29 min, sweep 13 min, chain 2 min, bias and ref_switch under 10 s, logic 25 s, flow 6 min, detect 6 min without mismatch and 10 to 13 min with it. The step check of the chain (`make bench-chain_step`) moved the delay of 50 stages by 32 ps against a 1 ps step (4547 ps at 1 ps), so the solver setting misses the 0.2 ps that the design review asks for. The LSB itself moved by 0.08 ps of 13.7 ps between the two settings, and a setting that meets 0.2 ps costs more than three times the CPU time of the function bench. This stays open in `signoff/pending`.


## Use

`make` runs the function bench at typical through `signoff sim`. `make test` runs the tests: the pytest cases of the measurement code, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending`. Other corners and benches run with `make bench-NAME CORNER=ss_cold`.

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), with ngspice 45, Icarus Verilog 13 and Verilator from `/usr/local/bin`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is printed at the end of `make test`.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| rtl/ | the calibration controller and its co-simulation wrapper |
| benches/ | ngspice decks and the scripts that turn their output into figures |
| pukeko/ | measurement code (codes, resolution, DNL and INL, margins, jitter) |
| tests/ | pytest cases, controller benches, planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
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

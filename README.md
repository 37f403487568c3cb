# pukeko-watch

pukeko-watch is a probing detector for the key bus of a secure element on SKY130. It watches two 400 fF key-bus lines and raises an alarm when a microprobe of 40 fF lands on either of them. The technique is the calibratable Vernier delay-line attack detector. A test edge is driven down both lines at once, a 64-stage Vernier delay line of current-starved elements turns the difference of their arrival times into a thermometer code, and a start-up calibration against two switched 40 fF MIM references sets the alarm threshold from the chip's own femtofarads per code.

```
edge ─►[edge_gate]─┬─►[line_driver 1]─ l1_out ══ L1 ══ l1_in ─► rx1 ─► fin ┐
        fire ──────┘   [ref_switch 1]                                     ├─►[vernier_chain: initial_delay ─► 64 stages]─► q1..q64, done ─►[detector_ctrl]─► alarm, pass, pf1
                   └─►[line_driver 2]─ l2_out ══ L2 ══ l2_in ─► rx2 ─► sin ┘          ▲ vbn
                       [ref_switch 2]        ibias 10 uA ─►[bias_mirror]── vbn to receivers and chain, vbpd to the drivers alone
```

Every delay that sets the code is a charge moved by a current mirrored from the 10 uA bias. Each chain element is a starved inverter, whose starve device sits at vss and whose switch sits beside the switched node, followed by a plain inverter that gives the chain node a sharp edge. The fast, slow and lag elements differ only in their count of N units (15, 12 and 9 fingers of w=0.42 l=1 at 10 uA each). The initial delay is a Vernier pre-chain of twelve lag elements on the L1 path against twelve fast elements on the L2 path, so it holds the L1 edge back by about 32 LSB at every corner. The line drivers charge their lines through 26 P units on vbpd, a mirror branch of its own. Capacitance on L1 raises the code and capacitance on L2 lowers it, and balanced lines give code 32.

## Results

The figures below come from `signoff sim` runs of this revision on the schematic, one corner at a time, with the configuration's solver setting (`klu chgtol=1e-15`) unless a bench sets its own. No layout exists yet. "Limit" is the specification's or, for own rows, the design's budget. The mismatch figures come from the whole `make test` run named below the table.

RESULTS_TABLE

## Cost

CPU_TABLE

## Use

`make` runs the function bench at typical through `signoff sim`. `make test` runs the tests: the pytest cases of the measurement code, the controller's co-simulation check, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending`. Other corners and benches run with `make bench-NAME CORNER=ss_cold`. Two benches are run by hand and recorded here, not in CI: `make bench-chain_step` (the step check of the chain against a 1 ps step) and `make jitter-check` (a seeded transient-noise run of 16 fast elements against the .noise estimate).

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), with ngspice 45, Icarus Verilog 13 and Verilator from `/usr/local/bin`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is printed at the end of `make test`.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| rtl/ | the calibration controller and its co-simulation wrapper |
| benches/ | ngspice decks, the shared bench fixture, and the command benches that fill deck templates and compose their figures |
| pukeko/ | measurement code (codes, composition, resolution, DNL and INL, margins, jitter, ngspice logs) |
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

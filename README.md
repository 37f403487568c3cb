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

RESULTS_TABLE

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

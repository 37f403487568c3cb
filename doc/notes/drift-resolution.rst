Resolution moves with supply and temperature
============================================

What failed
-----------
The drift bench calibrates at one supply and temperature state and detects
at the other, at +12 % and -12 % line imbalance. In its first run
(``signoff sim signoff/detector.toml drift --corner tt,ss_cold,ff_hot
--samples 0 -j 2 --out build/hd_drift_final``, schematic) the unprobed code moved
by 2 to 4 codes between 1.62 V at 85 C and 1.98 V at 0 C, against 1 code.

========= ============= ============= ============ ============ ====== ====== =======
corner    LSB hot, cold b +12 %       b -12 %      drift        false  misses starved
          (ps)          hot, cold     hot, cold    (codes)      alarms        alarm
========= ============= ============= ============ ============ ====== ====== =======
tt        18.24, 24.92  41, 38        24, 25       3            2      1      1
ss_cold   19.08, 24.63  41, 39        24, 25       2            0      1      1
ff_hot    18.29, 25.65  41, 37        25, 25       4            2      1      1
========= ============= ============= ============ ============ ====== ====== =======

Here hot is 1.62 V at 85 C and cold is 1.98 V at 0 C, each with the
corner's process. Every false alarm is the unprobed +12 % code meeting the
threshold after a calibration at the other state. Every miss is a 40 fF
probe on L1 at +12 %, calibrated hot and detected cold, where the baseline
has fallen by 2 to 4 codes and the probe lifts the code to only 2 or 3
above the stored b (44 against b + T1 = 45 at ss_cold). The starved case
alarms at every corner, with done 25.5 to 25.9 ns after the test edge
against the capture at 18 ns.

At 1.62 V and 85 C the LSB is 18.2 to 19.1 ps, below the 20 ps of the LSB
budget. The chain_lsb row is judged at the locked corners only, so this
shows nowhere else.

Cause
-----
The LSB follows the supply and the temperature, and the line delay per fF
does not. We composed the same states at tt by hand with the bench's own
functions (run folder ``build/hd_drift_diag``, schematic) at the two other
combinations, which separates the two:

============== ======== ===================== ==================
state          LSB (ps) skew of +12 % (ps)    b at +12 %, -12 %
============== ======== ===================== ==================
1.62 V, 0 C    21.70    161.0                 39, 24
1.62 V, 85 C   18.24    155.3                 41, 24
1.98 V, 0 C    24.92    163.1                 38, 25
1.98 V, 85 C   23.40    165.0                 40, 25
============== ======== ===================== ==================

From 1.62 to 1.98 V the LSB rises by 15 to 28 %, and from 0 to 85 C it falls
by 6 to 16 %, while the input skew that the 48 fF imbalance makes moves by at
most 6 %. The resolution is then 5.6 fF/code hot and 7.3 fF/code cold at tt,
so the 48 fF imbalance reads 8.5 codes hot and 6.5 codes cold. The centre
itself moves by about 1 code in the same direction on both sides, so the
+12 % code moves by 3 and the -12 % code by 1 or less.

We take the supply part to come from the voltages that the two delays are
read over. A chain element ramps its switched node from vdd down to the trip
of its plain inverter, near half the supply, so its delay and the LSB scale
with vdd. The line is charged by the driver's P units and read by the
receiver's nfet switch, which turns on near its own threshold, so the line
delay per fF stays at about 3.2 to 3.4 ps/fF whatever the supply. The
temperature part comes from the chain's elements, as shown under Where
the LSB comes from below.

Fix
---
Open. No change to the line driver brings the resolution within a few per
cent over supply and temperature, so the committed design is left as it
was and the drift rows still fail. A chain starve current that follows
supply and temperature would meet the code drift, false alarm and miss
rows at tt and ss_cold in a composed check, but it gives up the rule that
every delay is set by a mirrored current, and the chain's centre still
moves too far at ff_hot. The attempts and the reasons are below.

Reading the line at a supply-scaled trip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
We put a plain inverter on the far end of the line ahead of the receiver's
starved stage, and a second plain inverter between them, so the starved
stage sees a sharp edge and its delay is the same on both lines. The P
units stayed at 26, since no variant came close enough to be worth re-setting
them for the sweep.

Each variant was composed the way the drift bench composes it. The front end
ran anew for every line state at each supply and temperature state, and the
chain runs of ``hd_drift_final`` and ``hd_drift_diag`` were reused, since the
chain runs with the front end idle. The run folders are
``build/scratch/runs/<variant>`` (schematic). With the committed receiver this
composition gives exactly the codes of ``hd_drift_final``.

The resolution is given in fF/code at 1.62 V 0 C, 1.62 V 85 C, 1.98 V 0 C and
1.98 V 85 C, all at tt. Drift is given as code drift, false alarms and misses.

========= ============= ============= ======================== ======== ========= ========= =========
variant   pfet w/l (um) nfet w/l (um) resolution (fF/code)     hot over tt drift  ss_cold   ff_hot
                                                               cold
========= ============= ============= ======================== ======== ========= ========= =========
committed starved stage starved stage 6.53, 5.69, 7.36, 6.84   0.772    3, 2, 1   2, 0, 1   4, 2, 1
v1a       2/0.15        0.5/0.15      6.17, 5.13, 6.51, 5.78   0.788    3, 1, 1
v1b       2/0.15        1/0.15        6.48, 5.42, 6.95, 6.28   0.779    4, 2, 1
v1c       1/0.15        2/0.15        6.95, 6.02, 7.83, 7.37   0.769    3, 2, 1
v1d       3/0.15        0.42/0.15     6.04, 4.97, 6.27, 5.48   0.793    4, 2, 1   2, 0, 0   3, 1, 1
v2a       0.42/1        4/0.15        7.41, 6.88, 8.98, 9.07   0.765    3, 2, 1   2, 0, 1   3, 2, 2
v2b       0.42/1        2/0.15        7.12, 6.53, 8.60, 8.57   0.759    3, 2, 1
v2c       0.42/0.5      4/0.5         7.11, 6.47, 8.44, 8.31   0.766    3, 2, 1
v2d       0.42/0.15     4/0.15        7.35, 6.63, 8.65, 8.45   0.767    3, 2, 1
g1_0      1/1           4/0.15        7.38, 6.82, 8.90, 8.90   0.767    3, 2, 1
g1_1      2/1           4/0.15        7.33, 6.75, 8.80, 8.72   0.767    3, 2, 1
g1_2      1/0.5         4/0.15        7.40, 6.80, 8.82, 8.73   0.771    3, 2, 1
g1_3      2/0.5         2/0.15        7.05, 6.38, 8.31, 7.98   0.768    3, 2, 1
g1_4      4/1           2/0.15        6.92, 6.27, 8.25, 7.98   0.760    4, 2, 1
g1_5      1/1           1/0.15        6.65, 6.02, 7.99, 7.78   0.754    4, 2, 1   2, 0, 1   4, 2, 1
g2_0      4/0.15        0.42/0.15     5.99, 4.91, 6.19, 5.36   0.794    4, 2, 1   2, 0, 1   4, 2, 1
g2_1      8/0.15        0.42/0.15     5.85, 4.73, 5.95, 5.06   0.796    3, 1, 1
g2_2      4/0.5         0.42/0.5      5.85, 5.12, 6.71, 6.07   0.763    3, 1, 1   3, 0, 0   4, 2, 1
g2_3      4/0.15        0.42/1        5.56, 4.46, 5.72, 4.77   0.780    4, 1, 1
g2_4      8/0.15        0.42/0.15     4.59, 3.66, 4.56, 3.88   0.803    4, 0, 1
g2_5      1/0.15        0.42/0.15     6.14, 5.21, 6.67, 6.05   0.782    3, 1, 1
========= ============= ============= ======================== ======== ========= ========= =========

g2_4 has 20 P units, every other variant 26. The second inverter is a 2/0.15
pfet over a 1/0.15 nfet in all of them. No variant holds the code drift to
1 at any corner, every one has false alarms or misses at tt and ff_hot, and
the resolution stays 20 to 25 % lower hot than cold. The starved case was
not composed. We ran g2_0 through the drift bench itself to check the
composition (``signoff sim signoff/detector.toml drift --corner tt
--samples 0 -j 2 --out build/hf_drift_inv_tt``, schematic, 5.8
CPU-minutes). It read a code drift of 4, 2 false alarms and 1 miss, with b
at +12 % at 43 hot and 39 cold as composed, and the starved case alarmed.

A trip set by a strong pfet follows the supply, so the resolution of g2_0
moves by only 3 % from 1.62 to 1.98 V at 0 C. But that trip rises with
temperature (DC trip of a 4/0.15 over 0.42/0.15 inverter 0.83 V at 1.62 V
0 C and 0.92 V at 85 C), while the LSB falls. Variants with a strong nfet
read the line earlier when hot, but by less than the LSB falls, and the
weak pfet that gives such a trip makes the inverter read far past its DC
trip on the 0.6 V/ns line ramp (v2a switched at 0.79 V against a DC trip
of 0.54 V at 1.62 V 0 C).

Where the LSB comes from
~~~~~~~~~~~~~~~~~~~~~~~~
A short chain of fast, slow and lag elements with tap buffers on the bias
mirror shows why no trip on the line can follow the LSB (scratch deck
``build/scratch/mini``, schematic, tt, the chain's own cells). The element's
plain inverter reads the switched node far below its DC trip, after the
switch has pulled the starve device's drain down with it.

=============== ============= ================= =============== ============ ==========
state           DC trip of    switched node     starve drain    LSB reached  LSB (ps)
                the plain     when the output   at that time    at 0.6 vdd
                inverter (V)  crosses vdd/2 (V) (V)             (ps)
=============== ============= ================= =============== ============ ==========
1.62 V, 0 C     0.73          0.26              0.23            5.9          21.1
1.62 V, 85 C    0.77          0.34              0.29            6.2          17.6
1.98 V, 0 C     0.87          0.50              0.45            6.6          24.1
1.98 V, 85 C    0.90          0.56              0.49            6.1          22.5
=============== ============= ================= =============== ============ ==========

Between 65 and 73 % of the LSB builds up after the switched node has
passed 0.6 vdd, while the plain inverter slowly takes over and the starve current
falls (from 145 to about 125 uA at 1.62 V 0 C). The same deck run at 7, 10
and 14 uA puts the part of the fast element's delay that follows 1/I at
35 % (1.62 V 0 C), 26 % (1.62 V 85 C), 52 % (1.98 V 0 C) and 45 % (1.98 V
85 C), against the 70 % that the element is built for. The LSB therefore
follows the plain inverter's speed and the starve device's headroom more
than C·V/I, which gives it the strong temperature term at 1.62 V that no
trip on the line reproduces.

The same short chain run with the bias current set per state to 11.5,
10, 12.95 and 12 uA gave an LSB of 18.0, 17.6, 18.2 and 18.0 ps, within
4 %. So a chain starve current that rises by about 30 % from 1.62 V 85 C
to 1.98 V 0 C, and by 15 % from 85 to 0 C at 1.62 V, would hold the
resolution with the committed receiver. We checked the two drift states on
the whole chain. The chain alone ran at 1.98 V 0 C with the bias current
raised to 12.95, 12.43 and 13.18 uA at tt, ss_cold and ff_hot, and was
composed with the front ends and the 1.62 V 85 C chain runs of
``hd_drift_final`` (run folder ``build/scratch/runs/shaped``, schematic,
about 13 CPU-minutes). The receivers' starve current stayed at its mirrored
value in this composition.

========= ================= ==================== ============= =====================
corner    LSB hot, cold     resolution hot, cold centre hot,   drift, false alarms,
          (ps)              (fF/code)            cold          misses
========= ================= ==================== ============= =====================
tt        18.24, 18.84      5.68, 5.57           33.33, 32.56  1, 0, 0
ss_cold   19.08, 19.29      5.70, 5.55           32.54, 32.80  0, 0, 0
ff_hot    18.29, 19.13      5.86, 5.76           33.46, 32.23  2, 0, 0
========= ================= ==================== ============= =====================

This meets the code drift, false alarm and miss rows at tt and ss_cold
and misses the code drift at ff_hot by the centre's move. With the current
raised at 1.98 V 0 C alone, the LSB sits at 18 to 19 ps, under the 20 ps of
the LSB budget. By our estimate, a shape centred on 10 uA at 1.8 V 27 C
instead would keep the LSB within 20 to 30 ps and the N unit current within
the bias_unit_n row (9.5 to 10.5 uA) at the locked corners, apart from the
spread of whatever device sets the shape. That device is the open part. A
pfet of w=0.42 l=4 from vdd with its gate on vss and its drain held at
1.05 V, near vbn, carries 1.75, 1.79, 4.16 and 3.83 uA at the four states
(DC, tt). Added to the mirrored current it fixes hot against cold but
leaves 1.62 V 0 C about 13 % off, since it has almost no temperature term
at 1.62 V. We did not put a supply or temperature term into the bias
mirror.

Even with the resolution held, the drift rows need the chain's centre to
hold within about half a code, and it does not (see the note on the centre
between drift states).

Resolution moves with supply and temperature
============================================

What failed
-----------
The drift bench calibrates at one supply and temperature state and detects
at the other, at +12 % and -12 % line imbalance. In its first run
(``signoff sim signoff/detector.toml drift --corner tt,ss_cold,ff_hot
--samples 0 -j 2 --out build/hd_drift_final``, schematic) the unprobed code moved
by 2 to 4 codes between 1.62 V at 85 C and 1.98 V at 0 C, against 1 code.

========= ============= ============= ============ ============ ===== ====== ======
corner    LSB hot, cold b +12 %       b -12 %      drift        false misses starved
          (ps)          hot, cold     hot, cold    (codes)      alarms        alarm
========= ============= ============= ============ ============ ===== ====== ======
tt        18.24, 24.92  41, 38        24, 25       3            2     1      1
ss_cold   19.08, 24.63  41, 39        24, 25       2            0     1      1
ff_hot    18.29, 25.65  41, 37        25, 25       4            2     1      1
========= ============= ============= ============ ============ ===== ====== ======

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
temperature part is not settled.

Fix
---
Open, and the design is unchanged. The fallback of about 5 fF/code with
T = 4 and S = 3 does not cure this, because the move of the imbalanced code
is the imbalance times the change of codes per fF, and a finer resolution
makes that larger in codes. The fix has to make the LSB and the line delay
per fF follow the same voltage. Two ways were considered and neither was
tried:

- read the line at a trip that scales with the supply, as the chain's plain
  inverters do, for example with a plain inverter on the line's linear ramp
  ahead of the receiver's starved stage;
- give the chain's starve current a part proportional to vdd, while the
  drivers' vbpd branch stays at the mirrored 10 uA.

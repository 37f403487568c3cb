Energy per detection over its limit
===================================

What failed
-----------
In the whole make test of the revision 2 detector the function bench read
30.4 pJ for the unprobed detection slot at tt, against the specification's
25 pJ. The first cut had read 19.5 pJ over the same window.

That window (170 to 200 ns) also left part of the detection out. The return
edge at 191 ns sends a reset wave down the chain, and each element returns
through its small pull-up in 130 to 190 ps, so the wave reaches the last
stage about 13 ns later, in the next slot. The energy line also added the
bench's own 10 uA reference branch where it meant to take it off. The
function bench now integrates from 170 to 230 ns (slot 6 is not fired),
takes off slot 6's quiet current for 30 ns and the reference branch, and so
reads the whole race, the whole reset wave and one slot of bias. In the
whole make test in a fresh clone after that change it read 36.6 pJ at tt.

Where the energy goes
---------------------
A scratch copy of the bias race bench, with one supply for each group of
devices, fired the whole detector once at tt and ran on until the reset
wave ended (plain ngspice, schematic, not committed). With the revision 2
sizing a whole detection took 36.7 pJ:

=============================  ========
Group                          pJ
=============================  ========
Chain elements (66 stages)     15.1
Tap buffers                    6.9
Latches                        3.5
q output buffers               1.7
Pre-chain elements             2.7
Pre-chain tap loads            0.8
Bias mirror and its input      2.7
Line drivers and receivers     3.1
Edge gate and the rest         0.2
=============================  ========

Almost all of it is C V squared of the chain's nodes, charged once per
detection. A one-stage copy of the stage bench gave about 440 fJ a stage
(both edges), and the chain total follows from it within 6 %. Short-circuit
current is a small part.

Attempts
--------
Each sizing was run through the stage bench (30 samples at tt), through
the scratch energy bench above, and for D and E through the chain bench at
the three corners (signoff sim). Every figure is from the schematic. "Taps" gives the tap buffer's first and
second inverter, p over n in um.

==========  ==========  =========  ======  ===============  =====  ======  =====  ======  ======
Sizing      Units f/s   Inverter   Switch  Taps             Latch  Energy  LSB    Spread  Offset
            /lag        n/p um     w um                     w um   pJ      ps             LSB
==========  ==========  =========  ======  ===============  =====  ======  =====  ======  ======
as built    15/12/9     3.9/5.0    2       4.2/1.4, 2/1     2      36.7    23.9   0.090   0.068
A           15/11/7     2.6/3.3    2       4.2/1.4, 2/1     2      32.9    24.2   0.093   0.072
B           15/10/6     2.0/2.6    1.4     2.8/0.94,1.4/0.7 1.4    26.5    22.1   0.107   0.109
C           15/10/6     2.0/2.6    1.0     2.1/0.7, 1/0.5   1      23.6    18.3   0.138   0.174
D           15/12/9     3.9/5.0    2       none             2      28.6    23.5   0.091   0.048
E           15/10/6     2.0/2.6    1.4     none             2      23 *    22.1   0.108   0.055
==========  ==========  =========  ======  ===============  =====  ======  =====  ======  ======

\* From the stage bench's energy per stage, not from the whole detector.

In D and E the latch reads the chain nodes directly, and the pre-chain's
tap loads became latches across its node pairs. The decision offset fell
below 0.06 LSB, since the taps' own mismatch is gone. But the chain bench
moved the unprobed code apart over the corners. D read 28, 27 and 29 at
tt, ss_cold and ff_hot, and re-centred with one more pre-chain pair it read
32, 30 and 32, where the as-built chain reads 32 at every corner. The
latch's input load differs between the side that wins and the side that
loses, so the pre-chain, where one side always wins, no longer tracks the
stages. E read 36, 31 and 40, with an LSB of 20.7, 24.2 and 20.7 ps, since
the small inverter leaves most of the element's delay outside 1/I.

An earlier try (10, 8 and 6 units, inverter n 2.6 um and p 3.3 um, switch
w=1, the first cut's taps and latch) gave a stage LSB spread of 0.133.

Only sizings C and E come near 25 pJ. C misses the stage LSB spread (0.12)
and the stage LSB (20 ps), and its decision offset is two and a half times
that of the sizing in use. E loses the centre over the corners. The DNL row reads 0.60 at worst over the detect samples
with the present offsets, against 0.7, so it would not hold with C. The
energy falls about as the switched capacitance, and the mismatch grows as
one over the square root of the device area, so no sizing of this element,
tap and latch meets both. The element's plain inverter is also what keeps
most of the delay in 1/I, so it cannot shrink far either.

Fix
---
Open, and listed in the pending list with sizing C's 23.6 pJ as the best
figure. The detector keeps the as-built sizing, which meets the matching
rows. The change of topology that would pay most is a race on both edges,
so that the reset wave is the next detection and each node moves once a
detection. Removing the taps (D) is worth another 8 pJ once the latch's
input load is made alike for the winning and the losing side.

Chain centre moves between the drift states
===========================================

What failed
-----------
The drift bench allows the unprobed code to move by 1 code between 1.62 V
at 85 C and 1.98 V at 0 C. The chain alone uses most of that. We read the
code position at zero input skew from the chain runs of the drift bench
(``hd_drift_final`` and ``hd_drift_diag``, schematic), composed with no
decision offsets and interpolated between code edges:

=========== ============ ============ ============ ============
corner      1.62 V, 0 C  1.62 V, 85 C 1.98 V, 0 C  1.98 V, 85 C
=========== ============ ============ ============ ============
tt          32.36        33.33        31.94        33.00
ss_cold                  32.54        32.19
ff_hot                   33.46        31.74
=========== ============ ============ ============ ============

Between the two drift states the centre moves by 1.39 codes at tt, 0.35
at ss_cold and 1.72 at ff_hot. Both front ends are identical, so they add
nothing to this at zero imbalance. With the chain current raised by about
30 % at 1.98 V 0 C (see the note on resolution over supply and
temperature) the move is 0.77, 0.26 and 1.23 codes, still too much at
ff_hot.

Even with a resolution that held exactly, the -12 % and +12 % codes would
then move by 1 or 2 codes, depending on where 48 fF falls between code
edges. At tt both stay within 1 code only if 48 fF reads within 0.17 code
of a half code, and at ff_hot within 0.04 code.

Cause
-----
t0 (twelve lag elements against twelve fast elements) and the LSB (slow
against fast element) are both differences of element delays, but the part
of each delay that does not follow 1/I differs between the 9, 12 and 15
unit elements, and it moves with supply and temperature. A short chain of
the chain's own cells (scratch deck ``build/scratch/mini``, schematic, tt)
gives 12 (lag - fast) / (slow - fast) as 33.8, 34.7, 33.4 and 34.5 at the
four states above, the same rise of about one code when hot. At 1.62 V
only 26 to 35 % of the fast element's delay follows 1/I (see the note on
resolution over supply and temperature).

Fix
---
Open. The centre is set by vernier_chain and its starve current, so the
fix belongs to the chain's revision. The drift rows need the centre to
hold within about half a code between the drift states.

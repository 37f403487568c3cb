Extracted chain did not shift rigidly with its input skew
=========================================================

What failed
-----------
The composed benches take the tap-output times of one chain run and move
each chain by its own input's move, so they hold only while the chain
shifts rigidly with the input skew. On the extraction of the met4 cut
without shields, the whole run read sweep_composition 0.31, 0.26 and
0.28 LSB and detect_composition up to 0.28 LSB, against 0.25 (note
"Whole run on the extracted chain misses rows the schematic met").

We ran the chain alone at tt in the chain run deck of the composed benches
(``chain_deck`` in ``benches/composition.py``, kit buffers from sharp
edges) at an input skew of 0 and at skews a few LSB away, and predicted the
per-stage skews S_k - F_k of each shifted run from the run at 0. The
window is the one the composition rows read, two stages before the
crossing to three after it. These were scratch runs outside the
repository.

================================  =======  ========  ============  ==============
netlist                           skew     crossing  error in      largest error,
                                  (ps)     stage     window (LSB)  at stage
================================  =======  ========  ============  ==============
schematic                         +105     38        0.004         0.004
schematic                         -300     19        0.004         0.015
extracted, no shields             +115     37        0.139         0.229, 42
extracted, no shields             -300     19        0.079         0.351, 36
extracted, shield                 +115     38        0.119         0.212, 43
extracted, shield                 -300     20        0.041         0.272, 38
extracted, shield, buffer 2 um    +115     38        0.044         0.125, 44
extracted, this revision          +115     38        0.015         0.061, 44
extracted, this revision          -300     20        0.042         0.069, 39
================================  =======  ========  ============  ==============

The row with the buffer 2 um from the slow drop is a cut before the ql
track went under the drop in li (0.221 fF from s_k to ql_k).

The schematic shifts rigidly to within the solver's error. The extraction
without shields does not, and its error sits in two places: a bump of
about +0.1 LSB over the stages where the run at 0 crossed (28 to 32), and
a step of -0.2 LSB that builds up from two to five stages past the
shifted run's own crossing. This revision keeps 0.015 and 0.042 LSB in
the window, of which about 0.03 LSB is an offset common to every stage
that we did not trace.

Cause
-----
Two couplings put the other chain's timing onto a chain node.

- The fast and slow met4 wires ran 2.2 um apart, side by side for about
  10 um on either side of an element. Magic gives each chain node 0.40 fF
  to the other chain's node of the same stage and 0.38 fF to the one of
  the stage before. Where both edges pass together, near the crossing, the
  coupling no longer loads them, and both stages run fast. This is the
  bump, which the shield took away.
- The slow element's drop to its tap buffer ran across the latch output
  track (ql) and beside the output buffer's input riser, 0.375 fF in all
  between s_k and ql_k. ql rises only when the fast edge wins, a tap and
  latch delay after F_k, so it pulls the slow node up in the stages where
  the fast edge leads by about 5 LSB. Those slow elements ran about 2 ps
  faster, and the step follows the crossing with the skew. The fast node
  has no such neighbour: it meets only its own latch side (0.08 fF to qs),
  after its own edge.

The centre was about one code low. The sin pin sat at the array's left
end with fin, so sin carried 12.5 um more met4 (2.21 fF against 1.04 fF)
and crossed 11 ps after fin from equal kit buffers. t0, measured from the
inputs, was also 8 ps shorter than with the shield (740.5 ps against
748.5 ps in the runs at 0). The a and b nodes of the initial delay were
loaded like the stage nodes within 0.13 fF before and after, so their
load was not the cause.

Fix
---
The schematic and the initial delay are unchanged. One starve unit less
on every lag element would move t0 by about ten codes (from the element
delay falling as one over the unit count), and one lag element with a
unit count of its own needs a cell that the detect bench's jitter sum
does not know. The layout has three changes.

- One vdd shield, 0.3 um wide on met4, runs halfway between the two chain
  wires over every column, 0.95 um from each, and is tied to the vdd
  straps at the two rail stacks of each column.
- The stage's output buffer sits 4 um right of the slow drop, and the ql
  track passes under the drop in li, below a vss plate on met1 that joins
  the vss rail.
- Each input pin is a 1 um met4 stub beside its first element.

Node loads read from the extractions of the met4 cut without shields
(commit 18fd9d9) and of this revision, in fF:

===============================  ==============  ==============
node or coupling                 no shields      this revision
===============================  ==============  ==============
f20                              6.63            7.21
s20                              6.72            7.20
mid of stage 20, fast and slow   1.46, 1.46      1.46, 1.47
a5, b5 (initial delay)           6.64, 6.59      7.21, 7.16
mid of a5 and b5                 1.46, 1.46      1.46, 1.47
f_start, s_start                 5.46, 5.41      6.03, 5.98
fin, sin                         1.04, 2.21      0.94, 0.83
f40, s40 (by a bank)             6.83, 6.96      7.40, 7.44
f_k to s_k, f_k to s_k-1         0.40, 0.38      0.03, 0.014
s_k to ql_k                      0.375           0.112
f_k, s_k to vbn                  0.46, 0.31      0.46, 0.31
===============================  ==============  ==============

The fast and slow nodes of every stage are loaded alike within 0.16 fF.
The shield costs each chain node 0.58 fF, a tenth of what the first cut's
two shields 0.3 um away cost.

Results
-------
Chain bench on the merged extraction of this revision (run build/hl_chain):

========  ========  ============  ========  ====
corner    mean LSB  fast element  done      code
========  ========  ============  ========  ====
tt        22.96 ps  124.4 ps      11.92 ns  32
ss_cold   23.43 ps  172.3 ps      15.75 ns  32
ff_hot    24.84 ps  103.2 ps      10.35 ns  33
========  ========  ============  ========  ====

The chain's centre, t0 over the mean LSB in the chain bench, reads 32.85,
32.65 and 33.14 at tt, ss_cold and ff_hot, against 32.28, 31.79 and 32.71
without shields (run build/hx_chain2). With the shield and the equal pins
alone it read 32.68, 32.46 and 33.01 (codes 32 at every corner, run
build/hl2_chain_v2_ss for ss_cold and build/hl2_chain_v2_tf for the
others). Moving the buffer unloaded the slow
node by 0.08 fF, which raised the centre by 0.13 to 0.19 LSB and took
ff_hot across to 33.

Sweep on the merged extraction of this revision (run build/hl_sweep),
against 0.31, 0.26 and 0.28 LSB in the whole run without shields:

========  ===========  ==========  =========  =========
corner    composition  resolution  code at    code at
          error        (fF/code)   -100 fF    +100 fF
========  ===========  ==========  =========  =========
tt        0.073 LSB    6.98        18         46
ss_cold   0.150 LSB    6.62        17         47
ff_hot    0.122 LSB    7.37        19         46
========  ===========  ==========  =========  =========

Detect bench at ss_cold on the same netlist (run build/hl_detect, six
mismatch samples). Sample 3 gave no figures, because ngspice found no
operating point for the whole detector (gmin stepping, source stepping
and the transient operating point all failed).

======  ===========  ======  ============  ================  =========
sample  composition  centre  chain t0      front-end skew    shift
        error (LSB)  code    over LSB      at balanced       error
                                           lines (ps)        (ps)
======  ===========  ======  ============  ================  =========
1       0.169        34      31.98         +55.2             3.77
2       0.033        33      32.03         +28.8             0.49
4       0.142        31      32.23         +11.2             2.97
5       0.154        28      31.69         -54.3             3.35
6       0.218        33      33.94         +4.6              5.06
======  ===========  ======  ============  ================  =========

The composition error meets 0.25 LSB in every sample that ran. The centre
code spreads over six codes, which the 30 to 34 window cannot hold
wherever it is centred. Most of the spread is the front end's own skew
between balanced lines, and the rest is the chain's own t0 (read in each
sample's chain run).

Open
----
- done at ss_cold comes 0.16 ns later than without shields (15.59 ns),
  from the shield's 0.58 fF on every chain node. The gap has to come from
  the element's mid node or a shorter stage pitch (note "Drawn chain
  slower than its wire estimates").
- 0.112 fF is left between s_k and ql_k, which we did not trace further.
- centre_code misses 30 in sample 5 at ss_cold (28), from mismatch in the
  front end and the chain, and sample 3 has no operating point.
- The chain bench reads 33 at ff_hot, where the aim is 32. The centre
  would have to come down by about 0.15 LSB, which would put sample 5 of
  the detect bench further below 30.

Centre code outside 30 to 34 over mismatch
==========================================

What failed
-----------
In the whole run of make test on the drawn chain's extraction the
unprobed code at 0 % imbalance read 29 in samples 3 and 5 at ss_cold,
against the design's own row of 30 to 34 over six samples. The other 16
samples read 30 to 34. The earlier whole run on the schematic, with other
mismatch draws (the extraction changes the order of the devices), read
30 to 34 throughout.

Cause
-----
The chain itself is centred: without mismatch the chain bench reads code
32, 32 and 33 at tt, ss_cold and ff_hot. Over mismatch the front end's
own skew between balanced lines, read from the detect bench's front-end
runs at ss_cold, is +55, +29, -49, +11, -54 and +5 ps in samples 1 to 6,
about +/-2.4 LSB. The line ramps at about 0.6 mV/ps at the receiver, so
each mV of receiver trip offset moves an edge by nearly 2 ps.

Most of that skew is the receivers. The receiver's input nfet (XRW)
turns on near its own threshold while the starve device holds the
current, so its threshold sets the trip. It was drawn at w=2 l=0.15, where
the kit's mismatch grows with short channels and small areas. A scratch
deck with both drivers, lines and receivers on one bias (30 samples at
ss_cold, schematic, outside CI) split the skew sigma of 27.8 ps into 27.0 ps
from the receivers, 8.5 ps from the drivers' lines and 1.8 ps from the
drivers' input inverters (``build/signoff/hB_scr_pair_base``). Widening the
receiver's pfet (XRU) changed nothing.

Fix
---
XRW is drawn with a larger area, identical in both line drivers, so its
gate adds to every line alike. The receiver
bench (``benches/receiver.sp``: one driver, line and receiver of the
fixture, the line voltage at which the receiver output crosses half
supply) gives the trip, and its own row holds one receiver's trip sigma
within 10 mV over 30 samples at tt. Each attempt was then run through the
detect bench at ss_cold on the drawn chain's extraction with the default
seeds. The starve device, the output inverter and the pfet are unchanged.

The receiver figures come from the cells' schematics. Trip sigma is over 30
samples at tt, the rest is without mismatch at ss_cold. The skew sigma is the
scratch deck's split above, receivers only.

=========== =========== ============ ============ ============ =========== ==============
attempt     XRW w/l     trip sigma   trip         out edge     receiver    receiver skew
            (um)        tt (mV)      ss_cold (mV) 20-80 % (ps) delay (ps)  sigma (ps)
=========== =========== ============ ============ ============ =========== ==============
before      2/0.15      11.75        1049         88.1         434         27.0
1           4/0.3       6.79         1027         85.3         399         9.7
2           8/0.6       6.32         1026         94.5         419         5.1
3           8/0.3       6.29         1001         87.4         360         6.9
=========== =========== ============ ============ ============ =========== ==============

The detect bench at ss_cold, extracted chain, gave the following front-end
skews (L1 minus L2 receiver output at 0 % imbalance) and centre codes.

=========== ===================================== ================== ======== ======== ========= ========= ===========
attempt     front-end skew, samples 1 to 6 (ps)   centre code        dnl      inl      alarm     quiet     shift error
                                                                     (codes)  (codes)  (sigma)   (sigma)   (ps)
=========== ===================================== ================== ======== ======== ========= ========= ===========
before      +55, +29, -49, +11, -54, +5           29 to 34           0.64     0.78     19.2      12.7      0.66 to 0.92
1           +28, +14, -21, +12, -16, +11          33, 32, 30         0.64     0.76     19.9      13.7      0.31 to 0.45
2           +21, +10, -13, +11, -5, +13           32, 32, 31, 31,    0.64     0.77     18.2      13.5      0.93 to 1.11
                                                  31, 34
3           +24, +12, -16                         33, 32, 31         0.64     0.76     19.5      12.1      0.57 to 0.69
=========== ===================================== ================== ======== ======== ========= ========= ===========

The receiver bench runs are ``build/signoff/hB_rx0``, ``hB_try1_receiver``,
``hB_try2_receiver`` and ``hB_try3_receiver`` (trip sigma), and
``hB_scr_pn_base``, ``hB_scr_pn_w4l03``, ``hB_scr_pn_w8l06`` and
``hB_scr_candn`` (ss_cold without mismatch, the last one attempt 3). The
detect runs are ``build/signoff/hB_try1``, ``hB_try2`` and ``hB_try3``, and
the row before the change comes from the whole run of make test. Dnl and
inl are the largest, alarm and quiet the smallest over the samples that finished.
Attempt 1 was stopped after samples 1 to 3, once the front end of samples
4 to 6 had run, and attempt 3 ran samples 1 to 3 only.

We keep attempt 2. It has the smallest front-end spread (-13 to +21 ps
against -54 to +55 ps, 0.5 LSB sigma over the six samples) and its centre
codes of 31 to 34 meet the row at ss_cold. Dnl, inl and both margins stay
where they were, and the receiver output reaches the chain 39 ps later at
ss_cold (the line crosses half supply 55 ps later and the receiver is
15 ps faster). The composed sweep at tt on the kept cell (``build/signoff/hB_keep_sweep``,
extracted chain) read 7.23 fF per code against 7.01 before, codes 18 and 46
at 100 fF on L2 and on L1, code 32 unprobed and a composition error of
0.024 LSB.

Note that the longer nfet gives a slower output edge (94.5 ps against
88.1 ps at ss_cold), and the detect bench's shift error grew from 0.66 to
0.92 ps to 0.93 to 1.11 ps, a row that is already open. Attempts 1 and 3
kept l=0.3 and a sharper edge, and their shift errors fell to 0.31 to 0.45
and 0.57 to 0.69 ps over samples 1 to 3, at a wider front-end spread. The
drivers' own 8.5 ps in the scratch deck is now as large as the receivers'
part and is not touched here.

In the whole run of make test with the kept receiver (``.ci/run`` in a
fresh clone of commit 95da225, extracted chain) the centre code read 32 to
33 at tt, 31 to 34 at ss_cold and 32 to 33 at ff_hot over samples 1 to 6,
so the row is met and has left the pending list. The shift error read
0.27 to 0.65, 0.93 to 1.11 and 0.96 to 1.22 ps there and stays open.

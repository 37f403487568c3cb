Chain run without an operating point in other mismatch draws
============================================================

What failed
-----------
The detect bench at ss_cold on the drawn chain's extraction, run on
mismatch draws other than the project's own, lost samples in the chain
run. Dynamic and true gmin stepping, source stepping and the transient
operating point all failed, every branch current was NaN, and the four
locked rows of that sample were not measured. The whole-detector deck had
failed in the same way once on the project's own draw (note on the whole
detector without an operating point in one mismatch sample).

We reran the op of the chain run's deck alone for seeds 2 and 3 at
ss_cold (build/hA_scan, extracted, the configuration's options
``klu chgtol=1e-15 rshunt=1e12``). Samples are numbered as signoff
numbers them, the seed times 10,000 plus the sample.

- samples 30003 and 30004 failed every method, as above
- samples 20001, 20005, 20006, 30001, 30005 and 30006 converged only
  after dynamic gmin stepping had failed and true gmin stepping took over
- samples 20002, 20003, 20004 and 30002 converged after dynamic gmin
  stepping

In every sample the first Newton run from 0 V failed.

Cause
-----
The circuit has no node without a DC path. With the sparse solver the
op of sample 30004 converged on its first Newton run, and of its 9,889
node voltages all but 10 lie within 20 mV of a rail. The 10 are the
bias mirror's and the bench source's nodes (vbn at 1.078 V). No floating
well, dummy or capacitor-only node is left between the rails, and the
merged devices hold their drawn sizes.

The failure is KLU's. ngspice factors the matrix once with pivoting and
then refactors every Newton iteration in the same pivot order, with no
check on the size of the pivots. From 0 V every nfet in the chain is
off, and the pivot order chosen there no longer suits the matrix once
the chain's 2,460 devices switch on. Whether a pivot collapses depends
on a few millivolts of threshold, so the failure follows the draw, and
the 1 Tohm shunt does not prevent it. The sparse solver checks its pivots
and reorders, but it is slow here. Side by side, the chain run of sample
30002 took 5.7 minutes with KLU, while the same run with the sparse
solver had not finished after 9 minutes, so we keep KLU.

Fix
---
The chain run, the chain-alone run from kit buffers and the whole
detector now start the operating point from the chain's idle state. A
switch-level solve of the chain's own netlist with both inputs low
(``pukeko/quiescent.py``) gives the level of every node that a channel
ties to one rail (1,241 nodes of the extraction, all but one stack node
of the ``done`` gate), and the deck holds them as ``.nodeset`` at 0 V or
vdd. The set follows only from the netlist, so every draw and corner
starts the same way, and the bias nodes are left free.

With it samples 30003 and 30004 converged on their first Newton run with
KLU, with no gmin or source stepping, and sample 30004 settled at the
same vbn as with the sparse solver (1.0783591 V). ``rshunt=1e12`` stays
in both configurations.

The function bench and the chain bench are plain decks and do not take
the nodeset yet. Neither has failed its operating point so far.

Started from the idle levels, the transient itself took about twice as
long. The sweep's chain run at tt (no mismatch, extracted), run by hand
side by side from scratch copies of its deck with and without the
``.nodeset`` lines, took 420 s of CPU with them and 208 s without, with
the same edge times to the last digit. Every deck that holds the chain therefore starts from
0 V, and only a deck whose log shows that gmin and source stepping both
failed is run again from the idle levels (``run_chain_decks`` in
``benches/composition.py``, and the sweep's stepped chain likewise). The
draws that converge from 0 V cost what they did before the fix. The seed
runs below were made while every deck started from the idle levels.

Runs
----
We ran the detect bench with ``signoff sim`` at ss_cold on the extraction
for seeds 3 (six samples), 2 (two samples) and 4 (two samples), on a
machine shared with other runs, with the receiver's former input nfet
(w=2 l=0.15). Seeds 2 and 4 ran two samples each for lack of time, so
three full seeds are not yet shown. In every sample that ran, the chain run
and the whole detector found their operating points on the first Newton
run, with no gmin or source stepping and no transient operating point.
The latch search skips direct Newton by its own option and completed
dynamic gmin stepping in every transient. The front end of sample 30005
and the noise decks of samples 30004 and 20002 also went through dynamic
gmin stepping, which completed each time.

Sample 30003, which had failed every method before, found the operating
points of its chain run and whole detector at once, but its latch search
took 981 s on the loaded machine and the bench's 25 minutes ran out in
the whole-detector transient. We reran its bench command by hand with
the same header and netlist (build/hA_rerun30003, outside signoff's time
limit). It took 21 minutes alone on the machine, 756 s of them in the
latch search, and every operating point converged as above.

.. list-table:: Detect bench at ss_cold, extracted chain
   :header-rows: 1

   * - sample
     - run folder
     - dnl (codes)
     - inl (codes)
     - alarm margin (sigma)
     - quiet margin (sigma)
     - centre code
   * - 30001
     - build/signoff/hA_seed3
     - 0.59
     - 0.62
     - 27.8
     - 13.8
     - 34
   * - 30002
     - build/signoff/hA_seed3
     - 0.48
     - 0.57
     - 24.3
     - 14.8
     - 33
   * - 30003
     - build/hA_rerun30003
     - 0.40
     - 0.64
     - 25.6
     - 18.6
     - 30
   * - 30004
     - build/signoff/hA_seed3
     - 0.43
     - 0.44
     - 24.4
     - 18.2
     - 31
   * - 30005
     - build/signoff/hA_seed3
     - 0.45
     - 0.71
     - 22.7
     - 12.4
     - 35
   * - 30006
     - build/signoff/hA_seed3
     - 0.58
     - 0.58
     - 22.5
     - 16.0
     - 29
   * - 20001
     - build/signoff/hA_seed2
     - 0.34
     - 0.49
     - 23.2
     - 17.2
     - 32
   * - 20002
     - build/signoff/hA_seed2
     - 0.48
     - 1.09
     - 22.9
     - 15.1
     - 36
   * - 40001
     - build/signoff/hA_seed4
     - 0.41
     - 0.54
     - 27.9
     - 16.2
     - 30
   * - 40002
     - build/signoff/hA_seed4
     - 0.46
     - 0.87
     - 22.5
     - 15.6
     - 31

Centre codes 35, 29 and 36 lie outside the design's 30 to 34, as on the
project's own draw (note on the centre code over mismatch). The rows of
dnl, inl and both margins hold in every sample.

Code reversals on the sweep bench
=================================

Bench
-----
The monotonic row counts code reversals as a probe grows from 0 to 100 fF
on either line. A composed code is the first latch whose transition lies
above one shifted skew, so it cannot reverse, and the sweep bench
(``benches/sweep.py``) counts in two records where a reversal can arise:

- the front end's chain input skew (fin - sin) at every sweep point, 0 to
  100 fF on L1 and 0 to 100 fF on L2, from the sweep's own front-end run.
  The skew must rise with a probe on L1 and fall with a probe on L2, and
  every step against that is one reversal;
- the drawn chain from the bench's netlist (the merged extraction) with its
  own 64 latches, stepped across the transition nearest the unprobed code.
  Every fall of the latched code as the input skew moves toward L1-late is
  one reversal.

The counting is in ``pukeko/monotonic.py``. A record with a missing point,
a NaN, the wrong length, unsorted skews or a step over 0.1 LSB fails the
bench, and so does a stepped record whose code never moves.

Stepped chain
-------------
The stepped chain runs the circuit of the chain's own edge deck (kit
buffers into the chain inputs, the front end idle) in one ngspice session,
which keeps the parsed circuit and its mismatch draw. Each race is a
transient of its own from the operating point, with the two source delays
set by ``alter``, so no race has to wait for the return edge of the one
before it:

- the stepped stage is the one whose composed transition lies nearest the
  unprobed skew, from the sweep's chain run;
- latches 1 to the stepped stage + 3 are read, each 0.6 ns after the later
  of its own two chain edges, and the transient stops 0.3 ns after the
  last of those captures;
- the code is the count of zeros before the first one among the latches
  read, which is ``first_one`` of all 64 whenever the first one lies among
  them, and a race fails when none reads one.

The source skews step by 0.08 LSB, five races over +/-0.16 LSB around the
predicted transition. The skew measured at the chain's inputs wanders from
the sources' skew by 0.2 to 1.1 ps from race to race, so a race is added
midway between two neighbours whose measured skews lie more than 0.1 LSB
apart, and past the end of the span when every race read the same code,
six races at most. A record with a step still over 0.1 LSB, or whose code
never moves, fails the bench. The bench also prints, for each race, the
tap skew at the last latch read plus the input skew against their median,
which stays put when the chain shifts rigidly with the input skew.

An earlier cut carried the races as a train of test edges in one
transient. The return edge runs on the elements' small pull-ups and lags
the race edge by about 0.55 of its own time at tt and 1.0 at ss_cold,
while at ff_hot a 0.4 ns input pulse died in the lag elements of the
initial delay. A train safe at every corner would have run 190 to 280 ns,
so the races became separate transients.

Results
-------
The figures below come from the whole run of make test (``.ci/run`` in a
fresh clone of commit 95da225, run folders under
build/signoff/detector/spec/sweep), on the drawn chain's merged extraction
(capacitance only) and the front end's schematic cells, with no mismatch.
Both records read no reversal at any corner.

=======  ==============  ============  ==================  =================  ========  ==========
corner   front end       stepped       races               codes              largest   stepping
         reversals       stage                             (measured ps)      step      CPU (s)
=======  ==============  ============  ==================  =================  ========  ==========
tt       0               33            5                   32 to +7.45,       0.093     671
                                                           33 from +9.59      LSB
ss_cold  0               32            6 (one added)       31 to -8.13,       0.094     889
                                                           32 from -7.01      LSB
ff_hot   0               33            5                   32 to -0.08,       0.090     606
                                                           33 from +1.98      LSB
=======  ==============  ============  ==================  =================  ========  ==========

At ss_cold the fifth race's measured skew lay 3.0 ps (0.13 LSB) above the
fourth, so the bench added a race between them. In every race the tap
skew at the last latch read plus the input skew stayed within 0.004 LSB
of its median, so the races shift the chain rigidly. The front end's skew
moved by 16.3 ps for the first 5 fF and 15.1 ps for the last at tt, on
either line (17.2 to 16.0 ps at ss_cold, 16.8 to 15.7 ps at ff_hot).

An earlier cut with the race train (build/signoff/hC_tt2, tt, 13 races at
0.055 LSB) read 32 up to +9.22 ps and 33 from +10.52 ps, with no reversal.

Step check
----------
We raced the step of the tt run nearest the transition on the code 33
side (source skew +10.13 ps) alone, from the tt run's netlist and chain
run, at the bench's 10 ps largest step and at 1 ps
(``python3 benches/sweep_step.py build/signoff/hC_tt2/spec/sweep/tt
build/signoff/hC_step_tt 10.1325``, extracted, run folder
build/signoff/hC_step_tt):

============  ===============  ====  ==========================
largest step  input skew (ps)  code  stage 36 tap + input skew
============  ===============  ====  ==========================
10 ps         +10.459          33    reference
1 ps          +10.891          33    +0.050 LSB
============  ===============  ====  ==========================

The code held. In the 13-race train the same source skew read +10.52 ps
and code 33. The check took 1,320 s of CPU, 976 s of it in the 1 ps race.
The step on the code 32 side (+8.87 ps) was not checked.

Cost
----
The stepped races are the largest part of the sweep: 606 to 889 s of CPU
a corner in the whole run, on a machine that ran eight simulations on
eight cores, against about 240 s for the chain run. The plan's 25
CPU-minutes for the sweep and the model's fit at the three corners are
not met (the whole sweep took 70 minutes at three corners in that run),
which the pending CPU budget records.

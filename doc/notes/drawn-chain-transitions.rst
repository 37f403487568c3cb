Code transitions of the extracted chain
=======================================

Bench
-----
The detect bench places every code transition from a chain run at one
reference skew and from the decision offsets of a latch search, and on the
drawn chain the latch search still runs on the cells' schematics, because
the latches cannot be taken out of the flat extraction. The transitions
bench (``benches/transitions.py``, row drawn_chain_transitions in the
chain's own configuration) checks that placement against the extracted
chain's own latches.

It predicts the transitions as detect does, with detect's own code: the
front end at +12 % gives the reference skew, the chain run at that skew
gives the tap times, the latch search gives the offsets, and the
composition places each transition. The chain run is held open in ngspice,
and its circuit then races again at input skews around the predictions of
three stages, with q read at the stage:

- stage 18 and stage 45, near the end codes that the detector reaches at
  -12 % and +12 % imbalance;
- the stage whose transition lies nearest the unprobed skew (0 % imbalance),
  stage 32 on this layout.

Each race is a transient of its own, from the operating point, which stops
0.6 ns after the later chain edge at the stage read. A race costs about a
minute of CPU, so the row brackets each transition and does not halve the
bracket. The bracket sits at +/-0.23 LSB around the prediction, and the
figure is the largest distance from a prediction to the far end of its
bracket, taken in the input skews that the races measured at the chain's
ports. A transition inside its bracket therefore reads about 0.23 LSB, and
one outside it moves the bracket out by 0.46 LSB and reads at least 0.69
LSB. The row therefore fails for any transition more than 0.23 LSB from its
prediction, 0.02 LSB inside its limit.

We set each race's source skew from the earlier run whose measured skew lies
nearest, and set it again (twice at most) when it lands more than 0.01 LSB
beyond its bracket end. The input buffers' own skew moves with the input
skew. Against the reference run it moved by 1.1 to 1.4 ps near -320 ps and
by 3.6 ps where the two input edges overlap (-0.4 ps measured). Before the
races were set this way, that put a bracket end 0.06 LSB beyond its target
at stage 18 and another 0.16 LSB inside its target at stage 32.

Result
------
``signoff run signoff/vernier_chain.toml`` (tt, nominal, merged extraction,
run folder build/signoff/vernier_chain) ended in SIGNOFF PASS, with the
chain's LSB row at 23.03 ps and this row at 0.230 LSB. Every transition lay
inside its bracket:

=====  ==============  =====================  ===================
stage  predicted (ps)  bracket (ps)           far end (LSB)
=====  ==============  =====================  ===================
18     -322.39         -326.57 to -317.11     0.229
32     1.57            -3.37 to 6.47          0.215
45     301.34          296.18 to 306.63       0.230
=====  ==============  =====================  ===================

The LSB is 22.99 ps and the unprobed code 31. The bench took 7 races (one
set again) and 686 s of CPU, 11.4 minutes, over the 10 minutes that we
budget for it. The latch search took 85 s of that. The run shared the
machine with the step check below and with other runs. In the earlier run
below, a race to stage 45 took about twice as long as a race to stage 18.

An earlier run with the centre's two neighbours as well (stages 18, 31, 32
and 45, bracket +/-0.24 LSB, extracted, build/tr1) found all four
transitions inside their brackets in 760 s of CPU. Its bracket ends landed
up to 0.30 LSB from the predictions, which the races' setting above now
prevents.

Step check
----------
The bench's own step (1 ps print step, 10 ps largest, as detect) was
compared with every run of the same search at 1 ps (``signoff sim
signoff/vernier_chain.toml transitions_step --corner tt --samples 0``,
extracted, build/trstep) at stage 18, bisected to 0.004 LSB. At 10 ps the
transition lay +0.096 LSB from its prediction.

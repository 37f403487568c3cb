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
0.6 ns after the later chain edge at the stage read. A race costs one to
two minutes of CPU, so the row brackets each transition and does not halve the
bracket. The bracket sits at +/-0.23 LSB around the prediction, and the
figure is the largest distance from a prediction to the far end of its
bracket, taken in the input skews that the races measured at the chain's
ports. A transition inside its bracket therefore reads about 0.23 LSB, and
one outside it moves the bracket out by 0.46 LSB and reads at least 0.69
LSB. The row therefore fails for any transition more than 0.23 LSB from its
prediction, 0.02 LSB inside its limit.

We set each race's source skew from the earlier run whose measured skew lies
nearest, and set it again (twice at most) when it lands more than 0.01 LSB
beyond its bracket end, because the skew measured at the chain's ports does
not follow the source skew exactly. Against the reference run their
difference moved by 1.1 to 1.4 ps near -320 ps and by 3.6 ps where the two
input edges overlap (-0.4 ps measured). Before the
races were set this way, that put a bracket end 0.06 LSB beyond its target
at stage 18 and another 0.16 LSB inside its target at stage 32. The
extraction couples fin to sin by 0.11 fF and the pre-chain outputs
(f_start, s_start) by 0.40 fF, which would move each input edge when the
other rises beside it. We have not checked that this is the cause. The
front end's runs load each chain input with a lumped capacitor, so that
coupling is not in the input times that the composition takes from them.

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
that follows, a race to stage 45 took about twice as long as one to stage
18.

An earlier run with the centre's two neighbours as well (stages 18, 31, 32
and 45, bracket +/-0.24 LSB, extracted, build/tr1) found all four
transitions inside their brackets in 760 s of CPU. Its bracket ends landed
up to 0.30 LSB from the predictions, where the races are now set to land
within 0.01 LSB beyond their ends.

Step check
----------
The bench's own step (1 ps print step, 10 ps largest, as detect) was
compared with every run of the same search at 1 ps, at stage 18
(``signoff sim signoff/vernier_chain.toml transitions_step --corner tt
--samples 0``, extracted, run folder build/trstep). Both searches started
at +/-0.06 LSB and halved five times, to brackets of 0.004 LSB:

=============  ===================  =====================
largest step   predicted (ps)       observed (ps)
=============  ===================  =====================
10 ps          -322.39              -320.22 to -320.13
1 ps           -322.30              -320.07 to -319.98
=============  ===================  =====================

The transition error read +0.096 LSB at 10 ps and +0.099 LSB at 1 ps, so
the step moves it by 0.003 LSB, well inside 1 % of an LSB. The prediction
and the races move together: the chain run's stage 18 edges came 2.7 to
2.9 ps earlier at 1 ps and its tap skew there moved by 0.2 ps. The check
took 3,645 s of CPU. It ran before the races were
set from the nearest run, which changes the skews raced and not the
step settings.

Shielded layout
---------------
The runs above are on the extraction of the layout before the vdd shield
went between the chain wires. In the whole run of make test on the
shielded layout's extraction the row read 0.230, 0.235 and 0.230 LSB at
stages 18, 33 and 45 (predicted -332.88, 10.95 and 286.65 ps), with
every transition inside its bracket, in 10.5 CPU-minutes. The step check
was not run again on that extraction.

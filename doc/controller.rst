Calibration controller
======================

The controller (``detector_ctrl``) decides when the macro fires a test edge
and judges the thermometer code that comes back. A calibration runs three
slots and stores a baseline code with two thresholds. A detection runs one
slot and raises ``alarm`` when its code leaves the band around the baseline
or the slot itself looks wrong. The RTL is one clock domain with an
asynchronous reset, has no initial blocks or delays, and is written for the
stock OpenROAD flow of the kit.

Ports
-----

============== ====== ===== ================================================
Port           Dir    Width Function
============== ====== ===== ================================================
clk            in     1     100 MHz clock
rst_n          in     1     Reset, active low, asynchronous assert
cal_req        in     1     Calibration request
det_req        in     1     Detection request
edge_seen      in     1     Gated test edge, returned through a buffer
stored_b       in     7     Stored baseline (not used yet)
stored_valid   in     1     Stored baseline valid (not used yet)
q              in     64    Chain latches ``q[64:1]``
done           in     1     Chain finished
fire           out    1     Pass the test edge to the lines
ref1_en        out    1     Switch the 40 fF reference onto L1
ref2_en        out    1     Switch the 40 fF reference onto L2
pf1            out    7     First-one code of the last result
alarm          out    1     Last result failed
pass           out    1     Last result succeeded
ready          out    1     ``pf1``, ``alarm`` and ``pass`` hold a result
============== ====== ===== ================================================

Every output is a register and is 0 or 1 during reset and from then on.

Codes
-----

We read two codes from ``q``:

- The first-one code is the number of zeros below the first one
  (``q1 = 1`` gives 0, all zeros gives 64). This is the code that is
  reported and compared.
- The count code is 64 minus the number of ones. On a clean thermometer it
  equals the first-one code.

Capacitance on L1 raises the code and capacitance on L2 lowers it. Balanced
lines give 32.

Timing
------

The slots are counted from reset. We call the first rising edge of ``clk``
after ``rst_n`` rises t = 0, and slot n spans 30n to 30n + 30 ns. The
edges inside a slot do the following:

========== ==========================================================
Edge       Action
========== ==========================================================
30n        Opening edge. ``fire`` and the enables change, results of
           the previous slot are registered.
30n + 10   ``edge_seen`` is sampled.
30n + 20   ``q`` and ``done`` are captured.
========== ==========================================================

The bench edge rises at 30n + 2 ns and falls at 30n + 21 ns, and the macro
gates it with ``fire``. Because ``fire``, ``ref1_en`` and ``ref2_en`` change
only on opening edges, they never move while the bench edge is high. The
chain latches must be settled by the third edge. In a slot that follows an
idle slot the falling bench edge clears the whole chain before the next
edge. In back-to-back slots at the slow corner and low supply (ss, 1.62 V,
0 C) the next race overtakes the reset wave near stage 50, so the latches
above it keep the previous slot's state and ``done`` stays high.

Reset is asserted asynchronously, but its release is taken on the clock
without a synchronizer, because slot 0 must open on the first edge after
release. The integrator must therefore release ``rst_n`` away from a rising
edge of ``clk``. Our benches release it on a falling edge, half a cycle
before t = 0.

Handshake
---------

While ``ready`` is high, ``pf1``, ``alarm`` and ``pass`` hold the result of
the last service (or their reset values). A request is accepted on a rising
edge of ``clk``, and on that edge ``ready``, ``pass`` and ``alarm`` fall.
They stay low until the next result is registered, so an old ``pass`` can
never be taken for the result of a new request.

A request is accepted in one of two ways:

- From idle. While the controller is idle, ``cal_req`` and ``det_req`` are
  sampled on every rising edge, and the first edge that sees one high
  accepts it. A calibration wins when both are high. The request is served
  from the next slot that opens strictly after the accepting edge, so a
  request accepted on an opening edge waits one full slot.
- By chaining. When ``det_req`` is high and ``cal_req`` is low on the
  opening edge that ends a detection or a calibration, ``fire`` stays high
  and that edge opens a detection slot at once. The result of the ending
  service is registered on the same edge and shown with ``ready`` high for
  exactly one cycle. The next edge accepts the chained detection whatever
  the request inputs are then.

The edges around a chained result, with E the opening edge that ends the
previous service:

====== ========== ======= =================================================
Edge   ``fire``   ready   Action
====== ========== ======= =================================================
E      stays 1    rises   Result registered, the chained slot opens,
                          ``ref1_en`` and ``ref2_en`` are 0
E + 10 1          falls   Chained detection accepted, ``pass`` and
                          ``alarm`` fall, ``edge_seen`` sampled
E + 20 1          0       ``q`` and ``done`` captured
E + 30 0 or 1     rises   Result registered, chained again if ``det_req``
                          is high and ``cal_req`` low
====== ========== ======= =================================================

A request seen while ``ready`` is low is ignored, except ``det_req`` on the
opening edge that ends a service. The host can drive requests in three
ways:

- a pulse of exactly one clock cycle, placed while ``ready`` is high;
- a level, held until ``ready`` falls and then dropped before the served
  slot ends (a ``det_req`` level still high on the edge that ends it
  chains another detection);
- ``det_req`` held high, which streams one detection a slot with no empty
  slot between them.

When streaming, each result is valid for one cycle only, so the host must
take ``pf1``, ``alarm`` and ``pass`` on the edge after ``ready`` rises. To
end a stream, ``det_req`` is dropped after ``ready`` falls, and the
detection in progress is the last one. A ``det_req`` level held through a
calibration chains the first detection onto it. ``cal_req`` high on the
edge that ends a service stops the chain, and the calibration is then
accepted from idle on a later edge.

The result is registered on the opening edge after the last served slot.
A detection accepted from idle at edge e therefore gives its result at most
60 ns after e, and a calibration at most 120 ns after e. A chained
detection gives its result 30 ns after the previous one.

Calibration
-----------

A calibration fires three consecutive slots:

======= ============= =====================
Slot    Enables       Code
======= ============= =====================
b       none          baseline b
c1      ``ref1_en``   c1, expected above b
c2      ``ref2_en``   c2, expected below b
======= ============= =====================

The thresholds are

- T1 = max(3, floor((c1 - b) / 2)),
- T2 = max(3, floor((b - c2) / 2)).

The calibration fails when c1 - b < 3, when b - c2 < 3, when any of b, c1
and c2 is outside 1 to 63, or when any of the three slots fails the slot
checks below. On success b, T1 and T2 are stored and the detector is
calibrated. A failed calibration clears the calibration, so every detection
alarms until a calibration succeeds. Reset also clears it.

At the end ``ready`` rises, ``pass`` is 1 on success and ``alarm`` is 1 on
failure, and ``pf1`` shows b in both cases.

Detection
---------

A detection fires one slot with both references off. The slot alarms when
any of these holds:

- code >= b + T1 (probe on L1),
- code <= b - T2 (probe on L2),
- the code is 0 or 64,
- ``done`` was low at capture,
- ``edge_seen`` was low at the second edge,
- the first-one and count codes differ by more than 1,
- the detector is not calibrated.

Otherwise ``pass`` rises. ``pf1`` shows the first-one code of the slot in
either case. Once a result is valid, ``alarm`` and ``pass`` are
complementary.

In back-to-back slots at the slow corner and low supply ``done`` stays high
from the previous slot, so the ``done`` check applies only to a slot that
follows an idle slot.

The code comparison catches one q wire stuck at 1 in the zero region and
any bubble of two or more places, while a one-place bubble passes with its
first-one code. A wire stuck at 1 directly below the first one cannot be
told from a code one lower. The checks on ``done``, ``edge_seen`` and the
two codes also apply to each calibration slot, where the code must lie
within 1 to 63.

The stored-baseline check on ``stored_b`` and ``stored_valid`` is not built
yet. The ports exist and are not read.

Co-simulation
-------------

ngspice runs the controller through ``d_cosim`` and Icarus, with the
wrapper ``detector_ctrl_cosim`` built as

.. code-block:: sh

   iverilog -g2012 -o build/rtl/detector_ctrl.vvp \
       rtl/detector_ctrl_cosim.sv rtl/detector_ctrl.sv

.. code-block:: text

   .model ctrl d_cosim simulation="ivlng"
   + sim_args=["build/rtl/detector_ctrl.vvp"] delay=1e-10

The ``sim_args`` path is relative to the directory where ngspice runs.
The wrapper takes a 78-bit input ``din`` and gives a 13-bit output
``dout``:

============ ========================= ========== =================
din bits     Signal                    dout bits  Signal
============ ========================= ========== =================
0            clk                       0          fire
1            rst_n                     1          ref1_en
2            cal_req                   2          ref2_en
3            det_req                   9:3        pf1[6:0]
4            edge_seen                 10         alarm
68:5         q[64:1] (q[k] on k + 4)   11         pass
69           done                      12         ready
76:70        stored_b[6:0]
77           stored_valid
============ ========================= ========== =================

The A-device lists each vector from its most significant bit down, that is
``din[77]`` first and ``clk`` last, then ``dout[12]`` (``ready``) first and
``fire`` last.

The ivlng shim of ngspice 45 maps any port wider than 32 bits wrongly
(bits above 31 fold onto the low word and the upper words are left
unset). The wrapper therefore declares ``din`` as four ports that keep the
``din`` bit numbers (``din_status[77:69]``, ``din_q_upper[68:37]``,
``din_q_lower[36:5]`` and ``din_timing[4:0]``). d_cosim concatenates them in
declaration order, so the deck sees one 78-bit vector as in the table.

XSPICE bridges, gates and ``d_cosim`` default to 1 ns of delay. A deck
should set them explicitly (we use 100 ps).

Verification
------------

============================ ========== ====================================
Test                         Simulator  Result
============================ ========== ====================================
``tests/rtl/ctrl_tb.sv``     Verilator  ``failures = 0`` over 528 checks
``tests/rtl/reset_tb.sv``    Icarus     ``unknown_outputs = 0``
``tests/rtl/cosim.cir``      ngspice    calibration passes with b = 32,
                                        then a detection passes with 32
============================ ========== ====================================

``benches/logic.sh`` builds and runs the first two in ``build/logic`` and
ends with the lines ``failures = N`` and ``unknown_outputs = N``.
``tests/rtl/cosim.sh`` runs the deck from the project root and checks its
results.

The self-checking bench drives ``q`` from a thermometer model with
code = round(32 + (C(L1) - C(L2)) / 6 fF), where the references add 40 fF.
It calibrates at -48, 0 and +48 fF of imbalance (12 % of 400 fF), checks
quiet detections and 40 fF probes on both lines, and then covers the
threshold edges, calibration failures, slot faults and the handshake.
Back-to-back detections are checked with ``det_req`` held over six slots
(one of them with ``done`` stuck low), raised again while a slot runs,
held through a calibration, and raised together with ``cal_req`` on the
edge that ends a detection. Monitors check over the whole run that
``pass`` and ``alarm`` are low whenever ``ready`` is low, and that
``ready`` rises and ``fire`` and the enables change only on opening edges.

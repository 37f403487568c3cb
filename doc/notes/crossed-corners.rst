Crossed corners
===============

The locked corners pair slow devices with the low supply and cold, and
fast devices with the high supply and hot. We ran each block's shortest
bench once at the crossings that the specification's ranges allow, by
hand with ``signoff sim`` (``--at vdd=... --at temp=...`` on the locked
corners, and a scratch configuration with tt devices and the resistors
and capacitors at their high and low ends). These runs are outside CI.

Results
-------

Before the chain's rails were strapped (schematic chain):

- Chain bench: LSB 21.4 ps and code 34 at ss with 1.98 V and 85 C,
  21.2 ps and code 32 at ff with 1.62 V and 0 C, 22.1 ps and code 32 at tt
  with the resistors and capacitors at either end.
- Reference switch: off load 2.8 to 3.1 fF.
- Bias and start-up benches: every row held (headroom at least 131 mV,
  unit currents 9.78 to 10.03 uA, start-up error at most 0.11 %).

With the rails strapped at every segment (schematic chain):

- Sweep bench: 6.28 fF per code, end codes 17 and 49, code 33 unprobed
  and a composition error of 0.20 LSB at ss with 1.98 V and 85 C;
  6.82 fF per code, end codes 17 and 46, code 32 and 0.21 LSB at ff with
  1.62 V and 0 C.
- Bias race bench: 2.1 and 1.4 mV, over its 1 mV as at the locked
  corners.

On the shielded layout's extraction the chain bench read an LSB of
22.28 ps, code 34 and done 11.65 ns at ss with 1.98 V and 85 C, and
22.03 ps, code 32 and done 12.24 ns at ff with 1.62 V and 0 C.

What failed
-----------
Nothing failed at the crossings that does not fail at the locked corners
(the bias race row misses everywhere). Code 34 in the chain bench sits at
the edge of the centre's 32 +/- 2. The resistor and capacitor ends were
not run again on the extraction, whose chain holds no kit resistor or
capacitor, and the detect and function benches were not run crossed.

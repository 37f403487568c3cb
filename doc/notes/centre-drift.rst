Chain centre moves with the corner
==================================

What failed
-----------
The chain bench, with both chain inputs driven from one edge, read code 25
at tt, 32 at ss_cold and 19 at ff_hot with four initial-delay elements. The
plan holds the centre within 2 codes at every corner.

Cause
-----
An element takes about 90 ps at tt, of which only about half is set by its
starve current. The rest is the switching devices' own delay, which follows
the process. The LSB is the difference of two elements with equal switching
devices and different starve currents, so it follows the mirror (13.7, 15.2
and 13.9 ps). The initial delay is a plain sum of elements, so it does not.

Fix
---
None yet. The initial delay was lengthened to five elements, so the centre
sits near the middle at tt and the swing to either corner stays inside the
range with room for 100 fF and the references (code 33 at tt in the sweep). A centre that holds within
2 codes needs an initial delay built as a difference of slow and fast
elements, which doubles as a Vernier pre-chain. That is left for the next
revision of the chain.

This note describes the first cut's chain. Revision 2 replaced its
elements, tap buffers and initial delay.

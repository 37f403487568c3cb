Chain wires coupled to each other and to vbn
=============================================

What failed
-----------
In the first cut of the drawn chain, the chain bench at tt on the extracted
array read a mean LSB of 21.56 ps, a fast element of 126.3 ps and code 34
unprobed. The schematic without wire loads read 20.88 ps, 100.4 ps and
code 32 on the same bench.

Cause
-----
The fast and slow chain wires ran on neighbouring met3 tracks 0.4 um apart,
with the fast one next to the vbn bus. Each chain node coupled about 2 fF
to the other chain (f20 to s19 and s20, 0.97 and 0.98 fF) and the fast
nodes 1.56 fF to vbn, so the fast chain carried more load than the slow
one (f20 8.07 fF, s20 7.63 fF). We take this imbalance as the cause of
the higher code, because the same excess sits on the initial delay's L1
path, which runs on the fast track, and lengthens t0. The coupling to vbn
also puts every firing of the fast chain onto the bias.

Fix
---
Each chain wire now runs between two vdd shields on met3, 0.3 um from
either, and the lowest shield separates the fast wire from vbn. In the
extraction of the final cut the cross-chain coupling fell to about 0.25 fF
a node and the coupling to vbn to 0.17 fF. The nodes are balanced within
0.1 fF (f20 10.03 fF, s20 10.11 fF, a5 10.04 fF, b5 9.98 fF), though the
shields add about 2 fF to each. The chain bench at tt on that extraction
reads an LSB of 23.51 ps, a fast element of 131.4 ps and code 31.

The shields were later taken out, because they made the chain about 20 %
slower than the schematic with its wire estimates. The chain wires then
ran alone on met4, with a cross-chain coupling of about 0.4 fF to each
neighbour. The note "Drawn chain slower than its wire estimates" gives
the figures.

That coupling kept the extracted chain from shifting rigidly with the
input skew, so one vdd shield now runs on met4 halfway between the two
wires. It brings the cross-chain coupling down to 0.03 fF and costs each
chain node 0.58 fF (note "Extracted chain did not shift rigidly with its
input skew").

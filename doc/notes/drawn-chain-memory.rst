Extracted chain needs more than twice the memory
================================================

What failed
-----------
The chain bench at tt on the extracted chain held 5.3 GB in ngspice, against
2.3 GB on the schematic and the 2.5 GB per ngspice of the CPU budget. It
took 197 s of CPU against 69 s on the schematic. One run of the drawn
chain's own row was killed with exit code -9 while other runs held 20 of
the machine's 23 GB. The whole detector carries the same
chain, so its runs grow by about 3 GB too.

Cause
-----
Magic extracts every starve unit and every finger as an instance of its
own: 6,416 transistors, where the schematic has 2,618 instances with the
units written with m. The memory follows the count of instances, at about
0.85 MB each in both runs. The units cannot be drawn as fewer devices.

Fix
---
The simulated netlist is Magic's extraction with its parallel transistors
merged (``make extracted``, which runs ``signoff extract`` and then
``python3 -m pukeko.parallel``). Transistors that share model, w, l, gate,
bulk and the drain-source pair become one instance with ``m`` and ``mult``
set to their count, and every capacitor stays as extracted. The kit scales
its mismatch by 1/sqrt(mult), so one draw for a merged starve device has the
spread of the sum of its units' own draws, as the schematic's ``mult`` does.
Both configurations name that netlist with the cell's ``extracted`` key, and
sign-off matches it against the schematic. The 6,416 transistors became
2,459 instances. The chain bench at tt then held 2.2 GB, took 123 s of CPU
against 197 s, and read an LSB of 23.52 ps and code 31 against 23.51 ps and
code 31 unmerged (first cut of the layout, build/hl_chain_merged, extracted).

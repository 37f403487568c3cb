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
Not made. By hand we merged the extraction's parallel devices (same nets,
w and l) into instances with m, which keeps every capacitor of the
extraction: the 6,416 transistors became 2,460 instances. The chain bench
at tt then held 2.2 GB and took 123 s of CPU against 197 s, and read an
LSB of 23.52 ps and code 31 against 23.51 ps and code 31 unmerged. Such a
netlist would be signed off through the cell's extracted key. It makes the
units of one element share a single mismatch draw, as the schematic's m
does, where Magic's netlist gives each unit its own draw.

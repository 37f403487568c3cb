Two listed cells that share a child subcircuit
==============================================

What failed
-----------
The first run of the composed detect bench stopped on its first deck with
"redefinition of .subckt fast_element, ignored". The netlist that sign-off
hands to a command bench held fast_element twice.

Cause
-----
Sign-off builds the bench's netlist from the schematic of each listed cell,
each with every subcircuit under it. The receiver of line_driver was a
fast_element, and vernier_chain holds fast_element too, so the element came
once with each cell. ngspice keeps the first definition, and once the chain
is extracted the two copies can differ without any error.

Fix
---
A listed cell must not share a child subcircuit with another listed cell.
The receiver inside line_driver is its own subcircuit (line_receiver), and
the composed benches treat any redefinition in an ngspice log as an error.
This was met on stand-in cells with the new ports, built from the first cut.

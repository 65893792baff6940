# Start state of the drawn column after extraction

With column 15 simulated from its extraction, every access run stopped at
once with ".nodeset syntax error" on
`v(xcore.xcol15.xcol.xr0.q)`. The extracted netlist is flat, and signoff
names its nets after the schematic's path with underscores
(`xcol_xr0_q`), so the hierarchical names that benches/core_initial.sp
gave the drawn column's cells and dout latch no longer existed. signoff
renames such probes in a deck's own lines, as in the column bench, but not
in a file that the deck includes.

Fix: tcl/gen_initial.tcl writes the drawn column's nodes under their
extracted names (`xcore.xcol15.xcol_xr0_q`) and the schematic columns'
as before. The access, pattern, power and standby benches then started
from every cell at 0, as the first landing's did.

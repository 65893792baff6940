# Core benches: start state of the cells

The operating point leaves every cell of the array and every dout latch
metastable. An unmismatched cell that stayed there would add crowbar
current to the standby and power figures, and 272 latches resolving at once
from that point make the first nanoseconds of a transient hard to solve.

The first fix held each cell's Q node at 0 with `.ic`. At 1.5 V and 0 C the
pattern run then stopped at 0.1 ps with "timestep too small" on a cell node.
A `.nodeset` on the same Q nodes in its place made the direct operating
point fail, so ngspice fell back to gmin stepping, and at ss_cold and
fs_cold (-40 C) the first transient step then failed on a cell node with
KLU. The access and pattern benches were then run from the plain operating
point. At tt, 1.5 V and 0 C the pattern run from that point stopped with
"timestep too small" at 0.5 ns after 1150 s of CPU, and at ss_cold the
plain operating point was still in gmin stepping after 15 minutes.

Fix: benches/core_initial.sp (typed out by tcl/gen_initial.tcl) sets both
nodes of every cell and dout latch, Q at 0 and QB at vdd, and every core
bench (access, pattern, power, standby) includes it. Runs of the pattern
deck to 8 ns, made by hand from the sign-off decks, found the operating
point and passed the reset phase at tt (122 s), at ss_cold (132 s) and at
tt, 1.5 V, 0 C (221 s, after gmin stepping). Every row that the access and
pattern benches read is written first, so the start state does not enter
their figures.

Later: the nodesets held that state only where the direct operating point
converged, and cost minutes a run; since 274fed1 a 1 mS conductance on each
cell's and dout latch's Q, gone after 20 ps, sets it instead
(nodeset_start_state.md).

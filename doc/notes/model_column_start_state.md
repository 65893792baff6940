# Model column deck: nodesets that did not hold the start state

The column deck of the self-timed core first set every cell of column 15
and of its schematic twin to 0 with nodesets, and held row 15 and both
dout latches with `.ic`, as the earlier column deck did. Its start-state
check (every Q below a tenth of its QB at the first time point) counted
30 of 34 at tt, 1.62 V, -40 C: the cells of rows 8 and 9 of the drawn
column and of row 8 of the twin came up at 1, and row 9 of the twin at
0.715 V on both nodes.

Cause: a nodeset only starts the operating point's iteration; the
iteration is free to leave it, and with the sequencing block and the
replica on the same lines it did.

Fix: the deck holds every cell and both dout latches as
benches/core_initial.sp holds the core's: 1 mS from each Q to ground for
the operating point, ramped to nothing over the first 20 ps. The check
then counts 34 of 34, and the reads and writes give no error.

Run: ngspice -b on benches/model/column.sp placed at tt, 1.62 V, -40 C with
the header and cells of `signoff sim signoff/holsram16.toml model --corner tt`.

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

First fix: the deck held every cell and both dout latches as
benches/core_initial.sp holds the core's: 1 mS from each Q to ground for
the operating point, ramped to nothing over the first 20 ps. The check
then counts 34 of 34, and the reads and writes give no error.

Run: ngspice -b on benches/model/column.sp placed at tt, 1.62 V, -40 C with
the header and cells of `signoff sim signoff/holsram16.toml model --corner tt`.

## Later: no operating point at ff, 1.62 V, -40 C

With the conductances the check counted 0 of 34 at ff, 1.62 V, -40 C in
the model table's run (`MODEL_BENCH_GRID=full signoff sim -j 1
signoff/holsram16.toml model --corner ss_cold,ff_hot --samples 0 --out
build/model-table-a`, commit cbe9cf0): dynamic gmin stepping failed, and
true gmin stepping ended with every Q of both columns at 0.279 V and each
dout latch's Q at 0.70 V. Nodesets added to the conductances changed
nothing.

Fix: `.ic` on both nodes of every cell and both dout latches (0 on Q, vdd
on QB), which pins them for the operating point and lets go at the first
time point. At ff, 1.62 V, -40 C the check then counts 34 of 34, with no
read or write error (sae_dout_ns 0.622).

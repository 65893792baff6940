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

## Later: sae at the start

With the sequencing block's dummy gate taking CLK and the amplifier's ISO
and FIRE pull-ups at 0.20 um, `make model-table` (commit 3496e35) stopped
at tt: the column deck gave read_errors = 1 at 1.62 V, -40 C. Its
operating point held sae at 0.56 V and FIRE at 0.80 V; sae then rose to
1.62 V for the first nanosecond and set the schematic twin's dout latch
to 1 before the first access, so the first read found dout already at
its value. `.ic` on the replica bitline (at VDD) and sae (0 V) starts the
deck in the idle state; the same deck then gave read_errors = 0 and
sae_dout_ns = 0.835 there.

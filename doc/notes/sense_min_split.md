# Smallest split read right

`make sense-min-split` runs the column bench's small-split reads at
ss_cold, fs_cold and sf_hot at the nominal sample, with split_target
halved from 100 mV until a read is wrong or the target reaches 1.6 mV. A
step passes when its three small-split reads (14, 16 and 18) are right.
The figure printed for each step is small_split_mv, the landing of reads
16 and 18 farther from the target.

The runs below were made with `make -j 2 build/sense-min-split/ss_cold.txt
build/sense-min-split/fs_cold.txt build/sense-min-split/sf_hot.txt
SENSE_MIN_SPLIT_FLAGS=--schematic` on commit 2fc76dd, on the schematic
column: the extracted column's node names do not match the schematic
while the column's layout is being redrawn for the new amplifier, and the
bench's start state cannot be applied to it. Each run took about 70 s.

| corner | smallest passing step (split_target: small_split_mv) | steps |
|---|---|---|
| ss_cold | 1.56: 1.17 mV | every step passed, 100 to 1.56 mV |
| fs_cold | 1.56: 0.96 mV | every step passed, 100 to 1.56 mV |
| sf_hot | 1.56: 1.40 mV | every step passed, 100 to 1.56 mV |

The schematic amplifier is symmetric and the nominal sample has no
mismatch, so these figures show that the sae path (trip inverter, NAND,
driver and the local buffer) and the isolation edge leave no built-in
offset; they do not say what the amplifier reads under mismatch. The
sense_100mv row holds it to 100 mV in 30 samples at each of the three
corners (replica_split.md). The search is to be repeated on the extracted
column once its layout matches the schematic.

## Earlier build (held back)


The amplifier and bench described here were built and measured, and then
held back: with the drawn column extracted for this amplifier, the power
bench at tt gave 1.136 mW (controller 0.508, core 0.628) without the
amplifier's wire loads on the fifteen schematic columns and 1.249 mW
(core 0.740) with them, against the specification's 1 mW; the same bench
on the earlier amplifier, core and layout with the same controller gave
1.020 mW (core 0.511). The product keeps the earlier amplifier, whose
latch is now drawn mirrored (latch_offset.md), so a small split still reads
wrong and the reads rest on a full bitline swing. The netlist and the
column bench of this note are not in the tree; the sizes are given below.
The self-timed read, which ends the bitline swing at sae, is where the
power for this amplifier can come from.

The column bench reads the far cell with sae at split_target, and
`make sense-min-split JOBS=2` halves split_target six times from 100 mV at
ss_cold, fs_cold and sf_hot, at the nominal sample on the extracted column
(benches/sense_min_split.tcl). A step passes when its three small-split
reads are right, and the figure is the split at ISO 50 % that the smallest
passing step reached.

| corner | sense_min_split_mv | steps (split_target: split reached) |
|---|---|---|
| ss_cold | 11.7 at most | 50: 44.0, 25: 22.5, 12.5: 11.7; at 6.2 mV the deck could not aim read 16 |
| fs_cold | 1.5 | every step passed, down to 1.6: 1.5 |
| sf_hot | 1.5 | every step passed, down to 1.6: 1.5 |

At ss_cold the step at 6.2 mV stopped with the deck's own error: the
split of read 12 reaches 6 mV so soon after E0 that read 16's sae clock
edge would have to come more than 1 ns before E0. The figure there is an
upper bound.

At the nominal sample only the drawn latch's asymmetry and the kick of
the isolation edge act, so these figures say how symmetric the drawn
amplifier is, not what it reads under mismatch. The mismatch samples of
the sign-off run (sense_100mv) hold the amplifier to 100 mV.

The runs were made with the column drawn for the local sae buffer and
the SAE wire of the other columns at 2.7 fF each. The first search at
ss_cold, on the schematic column, passed every step down to 2.8 mV.

# Column bench: read timing of its own

The column bench drove the wordline and sae from ideal sources through kit
buf_2 cells, with the wordline opening at E0 and sae rising at E1, 2.5 ns
later. In the access bench (kit cells from their SPICE) the wordline of
row 15 reaches 50 % 1.13 ns after the clock edge at tt and 1.81 ns at
ss_cold, through the clock gate, the wlen flip-flop, the delay cells, the
predecoder and the driver into 32 access gates, while sae follows E1
through its flip-flop and buf_12. The column bench's window was about
E1 - E0, 2.5 ns, against the core's 1.0 to 1.8 ns (below). Its bitlines
were fully discharged at sae at every corner, so neither its
bl_split_mv nor read_mismatch could fail on the bench's timing.

## Fix

benches/column.sp builds both paths as the core does. The clock and reset
are those of the access bench. The controller's clock gate (dlclkp_1, gate
tied high) clocks the wlen flip-flop (dfrtp_1), and a second dfrtp_1 on the
clock gives sae. wlen goes through the core's delay cells and buf_2 into
both predecoders and all 16 wordline drivers. sae goes through buf_12. The
other 15 columns load rows 0 and 15 (their access gates and the pull-down
that holds one side at 0) and the SAE line (the gates of 15 sense
amplifiers), as multi-finger devices with the sizes of the blocks. Every
wordline and SAE carries the wire of the other 15 columns as the core
estimates it (at first 8 fF a line; since the column was drawn, 25.5 fF a
wordline and 111 fF on SAE, from its extraction).

The bench prints t_window_ns (wordline 50 % to sae 50 %, smallest over the
eight reads), t_develop_ns (wordline 50 % to a 100 mV split, largest) and
split_300ps_mv (the split 0.3 ns after the wordline's 50 %, smallest)
beside read_errors, hold_errors, bl_split_mv and t_sense_ns.

## Results

The table below was run before the column was drawn, on the schematic
column with 8 fF of wire a line.

`signoff sim -j 1 --samples 0 signoff/holsram16.toml column --corner C`,
beside the access bench at the same corner, with the kit cells from their
SPICE and then extracted (kit_cell_parasitics.md):

| corner, kit cells | t_window_ns, column | t_window_ns, access | t_develop_ns | split_300ps_mv | bl_split_mv |
|---|---|---|---|---|---|
| tt, SPICE | 1.831 | 1.828 | 0.044 | 1407 | 1789 |
| ss_cold, SPICE | 1.417 | 1.409 | 0.100 | 759 | 1620 |
| tt, extracted | 1.617 | 1.609 | 0.044 | 1405 | 1788 |
| ss_cold, extracted | 1.018 | 0.994 | 0.101 | 758 | 1620 |

The column's window is within 10 ps of the access bench's with the kit's
SPICE and within 24 ps with extracted cells. The bitlines still part fully
before sae: a cell pulls a line 100 mV in 44 ps at tt and 0.10 ns at
ss_cold, against a window of 1.0 to 1.8 ns.

With 30 mismatch samples at ss_cold (`--samples 30`, extracted cells)
every read was right (read_errors 0 in each sample), split_300ps_mv ran
from 487 to 862 mV (sigma 92 mV), t_develop_ns from 0.089 to 0.139, and
t_window_ns from 0.943 to 1.125; bl_split_mv was 1620 mV in every sample.
At sf_hot and fs_cold (30 samples each) every read was right as well,
split_300ps_mv ran from 870 to 1231 mV and from 547 to 952 mV, and
bl_split_mv stayed within 30 mV of the supply. The nominal windows there,
1.395 and 1.370 ns, are within 20 ps of the access bench's (1.387 and
1.351 ns), as is 1.853 ns at ff_hot (1.847 ns).

A run took 24 s at tt and 27 s at ss_cold with the kit's SPICE, 26 s at tt
with extracted cells, against 10.7 s for the old bench at tt. The 31 runs
at ss_cold took 14.4 minutes in all and the 62 at sf_hot and fs_cold
31.9 minutes, with eight to nine runs sharing the eight cores.

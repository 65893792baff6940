# Replica bitline: cell count, trip point and the split at sae

## Design

The replica column (holsram16_replica) stands beside column 15 at the far
end of the rows. Four of its sixteen cell positions are holsram16_half
instances with G at VDD, so Q is held low and each reads 0 whenever the
replica wordline RWL is high. The other twelve positions have their
wordline at VSS and load RBL with their access junctions only. RWL carries
a row load of sixteen columns of access gates (bitlines at VDD) besides
the four replica cells, and the core adds its wire as for every row (the
column bench adds 27.2 fF, sixteen columns at 1.7 fF, and 8.7 fF on RBL,
the schematic columns' bitline estimate).

RBL drives an inverter with a wide pull-up (1.68 um against 0.42 um), whose
DC trip point lies at 0.78 V at ss_cold, 0.88 V at fs_cold, 0.80 V at
sf_hot, 0.92 V at tt and 1.09 V at ff_hot. A NAND2 of its output and of
not-WR_I, then one inverter (12.6 / 6.3 um) drive SAE, about 110 fF: the
16 local sae buffers (an inverter and a NAND input each), 2.7 fF of wire a
column and the inverter in holsram16_seq. WR_I holds SAEB high, so a write
never fires sae.

A NOR2 of RBL and WR_I was tried first. Its two series pull-ups at ss,
-40 C brought TRIP to 50 % only when RBL was 12 mV from VSS, and
wordline-to-sae took 0.598 ns at ss_cold against 0.501 ns with the
inverter and NAND.

## Cell count

The split at sae is set by how fast the far cell's bitline falls against
the time the replica takes to fall to its trip point plus the gate and
driver delays, which do not track the cells. On this column the far
cell's bitline falls about 2 V/ns at ss_cold once the wordline is up
(split_300ps_mv 439), so the gate and driver delays alone, about 0.18 ns,
give several hundred millivolts. More replica cells move sae only a little
earlier: eight gave wordline-to-sae 0.452 ns and a split of 1232 mV at
ss_cold against 0.501 ns and 1437 mV with four, while the replica's own
spread falls as the square root of the count. Four cells is the count
chosen: the replica's mean current has half the spread of one cell's, and
sae still comes within the access budget.

## Figures at the nominal sample

Column bench on the schematic column (the extracted column's node names
do not match the schematic while its layout is being redrawn, so the
bench's start state cannot be applied to it),
`signoff sim -j 1 --out /tmp/replica/RUN signoff/holsram16.toml column
--corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0 --schematic`,
commit 2fc76dd. The table gives the far cell's split at sae 50 % (the
smallest over the reads of row 15), wordline 15 at 50 % to sae 50 %, and
clk 50 % to DOUT 50 % (the bench's clock reaches the controller's
flip-flops directly, with no clock tree).

| corner | split_at_sae_mv | split_300ps_mv | t_develop_ns | t_wl_sae_ns | t_sense_ns | t_clk_dout_ns | ngspice analysis (s) |
|---|---|---|---|---|---|---|---|
| tt | 1178 | 1208 | 0.061 | 0.296 | 0.381 | 1.631 | 66.4 |
| ss_cold | 1431 | 439 | 0.151 | 0.499 | 0.572 | 2.584 | 58.9 |
| ff_hot | 1006 | 1980 | 0.023 | 0.209 | 0.296 | 1.243 | 60.4 |
| sf_hot | 1084 | 902 | 0.057 | 0.331 | 0.461 | 1.961 | 66.5 |
| fs_cold | 1164 | 553 | 0.133 | 0.413 | 0.459 | 2.007 | 65.1 |

read_errors, hold_errors and write_sae_errors are 0 at every corner. The
split is large because the schematic column's bitline is light: at
ss_cold it parts by 100 mV 0.151 ns after the wordline's 50 % point, and
the replica's inverter, NAND and driver take about 0.18 ns after RBL has
fallen. The read stays well inside the access budget (2.58 ns clk to
DOUT at ss_cold against about 3.3 to 3.5 ns).

## Mismatch

`signoff sim -j 2 --out /tmp/replica/mc30 signoff/holsram16.toml column
--corner ss_cold,fs_cold,sf_hot --samples 30 --schematic`, commit bced905
(t_wl_sae_ns then took row 0's reads too), 90 runs two at a time in 54
minutes, 6330 s of CPU, ngspice analysis 61.9, 67.3 and 68.4 s a run on
average (at most 107 s).
The replica's cells, trip gate and driver draw their mismatch under the
same seed as the far cell, since every device of the deck draws its own.

The statistics are over 30 samples (sigma of the sample):

| corner | split_at_sae_mv mean | sigma | min | mean less 3 sigma | split_300ps_mv mean, sigma | t_clk_dout_ns max |
|---|---|---|---|---|---|---|
| ss_cold | 1320 | 178 | 804 | 786 | 354, 51 | 2.650 |
| fs_cold | 1046 | 218 | 592 | 391 | 455, 60 | 2.061 |
| sf_hot | 1005 | 159 | 678 | 527 | 768, 79 | 2.000 |

replica_split is met with 391 mV at fs_cold, its worst corner. Every
sample read right (read_errors, hold_errors 0), and the small-split reads
(column_small_split_aim.md) read right in all 90 samples with their
landing at 94.8 to 107.7 mV (ss_cold), 92.6 to 110.2 mV (fs_cold) and
97.6 to 103.7 mV (sf_hot).

## 1.5 V points

`make replica-1v5` runs 30 samples at tt and ss_cold, 1.5 V, 0 and 70 C,
and the nominal sample at each, on the extracted column (124 column
runs; commit dabe78f's tree, three at a time beside other work, 03:49 to
05:00 UTC on 2026-12-27). The statistics are over the 30 samples (mV,
ns):

| point | split_at_sae_mv mean | sigma | min | mean less 3 sigma | read errors | small-split errors, landing | t_clk_dout_ns max |
|---|---|---|---|---|---|---|---|
| tt, 0 C | 649 | 132 | 383 | 253 | 0 | 0, 97.5 to 104.5 | 3.340 |
| tt, 70 C | 526 | 81 | 335 | 282 | 0 | 0, 97.7 to 104.3 | 3.115 |
| ss_cold, 0 C | 629 | 134 | 361 | 227 | 0 | 24 samples, 0.0 to 105.2 | 4.328 |
| ss_cold, 70 C | 497 | 80 | 309 | 256 | 0 | 8 samples, 0.4 to 104.7 | 3.979 |

The replica-timed split holds at least 100 mV at 3 sigma at all four
points, and every replica-timed read was right. At ss, 1.5 V the
small-split aim missed: in every sample with a small-split error the
split at sae was under 1 mV (at 0 C the nominal sample too, 0.1 mV), so
sae fired before the far cell's split had formed, and the amplifier was
given no split to read. The aim takes its delay from the aim edge to sae
from read 12 and corrects it once from read 14; at ss, 1.5 V that
estimate does not hold. This was not looked into further; the 1.5 V
points lie outside the specified supply range, and the make target's row
sense_100mv is not a sign-off row there.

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
--corner C --samples 0 --schematic`, commit FILL.

FILL_NOMINAL

## Mismatch

`signoff sim -j 2 --out /tmp/replica/mc30 signoff/holsram16.toml column
--corner ss_cold,fs_cold,sf_hot --samples 30 --schematic`, commit FILL.
The replica's cells, trip gate and driver draw their mismatch under the
same seed as the far cell, since every device of the deck draws its own.

FILL_MISMATCH

## 1.5 V points

`make replica-1v5` runs 30 samples at tt and ss_cold, 1.5 V, 0 and 70 C
(120 column runs, about 150 ngspice minutes).

FILL_1V5

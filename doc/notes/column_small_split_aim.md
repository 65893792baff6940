# Column bench: aiming sae at a 100 mV split

## Status: held back from the product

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

## Design

After its present reads the column bench reads the far cell (row 15)
three more times with sae at a small split: read 14 (1 after 0), read 16
(0 after 1) and read 18 (1 after 0), with a write of the opposite value
before each. The moment that sae fires is ISO, the amplifier's isolation
phase, at 50 %: the latch samples there. The sae flip-flop has a clock of
its own, clk less the E0 pulse of each small-split read and with its E1
edge moved earlier; a PWL source in series with the clock pulse carries the
difference, and the control block sets it. Nothing in the circuit watches
the bitlines.

The split reaches a given size at the same time after E0 in every read of
the same row and datum, so the present reads give the time: the run stops
after them (stop, alter, resume), and read 14 is aimed from read 8 (row
15, a 1): ISO where read 8's split reached the target, less read 8's delay
from the sae clock edge to ISO. The run stops again after read 14, and
reads 16 and 18 are aimed from read 12 and read 8 with two corrections
measured on read 14.

## First aim, and why it lands high

Aimed only from the present reads, the split at ISO 50 % came out at 183
and 185 mV at ss_cold on the schematic column (4 um isolation), and at 139
and 146 mV with 1 um isolation. Two effects add up:

- ISO rises later in a small-split read. In the present reads one bitline
  is already at 0 V at sae, so one isolation device is off and its gate
  is a small load; with both lines high both devices are on. Read 8's
  delay from the clock edge to ISO was 858 ps, read 14's 877 ps.
- The ISO edge kicks the lines apart as it cuts them. The higher line's
  device turns off later and passes more of the gate's charge, so the
  split at ISO 50 % includes some tens of mV that the present reads never
  show.

## Fix

Read 14 is a first aim. The run measures its delay from the clock edge to
ISO, and how much earlier its landed split appeared than in read 8 (the
time at which read 8's split reached read 14's, less the time of read 14's
ISO, both after E0). Reads 16 and 18 are aimed with that delay and that
advance. A scaled split (read 8's split at read 14's ISO time against read
14's) left read 18 15 mV high at tt; the time advance holds both reads
within 10 mV at every corner:

| corner | read 16 (mV) | read 18 (mV) |
|---|---|---|
| tt, schematic | 99.2 | 109.7 |
| ss_cold, schematic | 99.2 | 93.8 |
| fs_cold, schematic | 94.8 | 95.4 |
| sf_hot, schematic | 95.2 | 95.5 |
| ff_hot, schematic | 108.7 | 108.5 |
| tt, extracted | 107.6 | 97.9 |
| ss_cold, extracted | 108.7 | 93.7 |

At the nominal sample the bench stops with an error when read 16 or 18
lands more than 10 mV from split_target. Under mismatch the landing is
printed (split_at_sae_mv, the smallest over reads 14, 16 and 18) and not
held, since the amplifier must read whatever split the sample gives.

## Cost

The small-split reads add 55 ns to the 132 ns run. At ss_cold on the
extracted column, each run side by side with the bench before the change,
on a machine shared with other runs: 10470 time points against 7370
(+42 %), 36655 Newton iterations against 25503 (+44 %), and 44.3 s of
analysis against 27.4 s (+62 %); an earlier pair gave 45.9 s against
36.1 s (+27 %). That is over the 40 % that the bench was to stay within.
The first aim (read 14 and the write before it) is about a third of the
added run; without it the landing misses by 40 to 85 mV.

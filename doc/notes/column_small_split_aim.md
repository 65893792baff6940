# Column bench: aiming sae at a 100 mV split

## Replica-timed bench

The amplifier with the local sae buffer is back in the product with the
self-timed read, and the column bench reads the far cell at a small split
again. sae now comes from the replica (replica_split.md), so the aim
acts on the replica bitline: in reads 14 (a 1 after 0), 16 (a 0 after 1)
and 18 (a 1 after 0), each after a write of the opposite value, a kit
flip-flop (dfrtp_1) turns on a 1 um NMOS from RBL to VSS. RBL then falls
through the replica's trip inverter early, and the NAND, the SAE driver
and each amplifier's local buffer fire with their own edges. The
flip-flop's clock is a bench source whose edge the control block sets;
the flip-flop is cleared 4.5 ns after the access edge, before precharge.
Nothing in the bench watches the bitlines.

The landing point is sae 50 % at column 15, where split_at_sae_mv is
taken. The bench stops after read 13 and aims read 14 from read 8 (row 15,
a 1): sae 50 % where read 8's split reached split_target, less an
estimate of the delay from the aim edge to sae 50 % (the act_p
flip-flop's clock-to-output, the NAND and driver delay of read 12, and 60
ps for the NMOS and the inverter). It stops again after read 14, measures
that delay, and aims read 16 from read 12 (a 0) and read 18 from read 8.

The reference reads start on the same edge of act_p as the aimed ones
(even accesses). ACT rises through the other input of its XOR on odd
accesses, and there the wordline opened about 50 ps later at ss_cold: a
first schedule that aimed read 17 (odd) from read 12 (even) landed at
49 mV.

The landing at the nominal sample, schematic column (`signoff sim -j 2
signoff/holsram16.toml column --corner tt,ss_cold,ff_hot,sf_hot,fs_cold
--samples 0 --schematic`, commit 2fc76dd): the split at sae 50 % of read
14 (first aim) and of the read of 16 and 18 that landed farther from 100
mV.

| corner | read 14 (mV) | reads 16 and 18, farther (mV) |
|---|---|---|
| tt | 106.8 | 102.2 |
| ss_cold | 154.7 | 100.7 |
| ff_hot | 58.7 | 100.1 |
| sf_hot | 121.1 | 99.8 |
| fs_cold | 143.1 | 101.7 |

The three reads and the two writes before reads 16 and 18 take the bench
from 132 to 189 ns; a run took 59 to 66 s of ngspice analysis at the
nominal sample, about 9,900 time points.

Under mismatch the landing is printed (small_split_mv, the landing of
reads 16 and 18 farthest from the target) and not held, since the
amplifier must read whatever split the sample gives; at the nominal sample
small_split_miss_mv is held to 10 mV by the row small_split_aim.

## Earlier bench (amplifier held back)

### First aim, and why it lands high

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

### Fix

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

### Cost

The small-split reads add 55 ns to the 132 ns run. At ss_cold on the
extracted column, each run side by side with the bench before the change,
on a machine shared with other runs: 10470 time points against 7370
(+42 %), 36655 Newton iterations against 25503 (+44 %), and 44.3 s of
analysis against 27.4 s (+62 %); an earlier pair gave 45.9 s against
36.1 s (+27 %). That is over the 40 % that the bench was to stay within.
The first aim (read 14 and the write before it) is about a third of the
added run; without it the landing misses by 40 to 85 mV.

# Sense amplifier: a small split read wrong

## Status

This amplifier was first held back: on the four-phase macro, whose
controller ran on a 400 MHz clock, the power bench gave 1.136 mW with it
(1.249 mW with its wire loads on the fifteen schematic columns) against
1 mW. It is in the product with the self-timed read on one 100 MHz clock,
which cut the controller's share from 0.458 to 0.189 mW: the power bench
gives 0.984 mW at tt with the amplifier and its wire loads (`signoff sim
signoff/holsram16.toml power --corner tt`, commit f08fc06). Its ISO and
FIRE pull-ups are now 0.20 um long (standby_amplifier_leakage.md). The
device table below gives the sizes as first built.


## Failure

With sae moved 0.85 ns earlier in the column bench at ss_cold, so that the
far cell's split at sae was 182 mV, four of eight reads on the drawn column
came out wrong; at 489 mV all were right. Every read of the sign-off run
rested on a bitline already discharged to the rail (bl_split_mv 1620 at
ss_cold), so bitline_split and read_mismatch never tested the amplifier.

## Cause

The isolation gates and the tail both hung on SAE, whose edge at the
amplifiers took 0.64 ns from 10 to 90 % (one buf_12 into 16 tails, 32
isolation gates and the gating). The tail conducts from about 0.55 V on
SAE, and the PMOS isolation stays on until SAE is within |Vtp| of the
bitline, about 1.0 V. For roughly a third of the edge the latch pulled
both 30 fF bitlines down through the isolation with its own nodes: both
nodes fell together to about 0.87 V and the latch resolved on whatever
kick came last.

## Fix

Each amplifier has a local sae buffer. SAEN = not SAE, ISO = not SAEN
drives the isolation gates, and FIRE = SAE and ISO (a NAND and an
inverter) drives the tail and the set and reset gating. On the rise the
tail starts two gates after ISO has cut the isolation. On the fall the
NAND stops the tail at once, while ISO's pull-down (0.42 / 0.3 um) is
weak, so the isolation reconnects the latch nodes 39 to 101 ps after the
tail has stopped (tail_lead_ps of `make senseamp`, the amplifier alone on
a 30 fF pair, 10 mismatch samples at each of ss_cold, fs_cold and sf_hot;
every read of a 88 to 97 mV split was right). SAE now carries one inverter and one NAND
input per amplifier, about 4 fF against about 12 fF before, so its edge
reaches the amplifiers 0.1 ns earlier at ss_cold.

The latch NMOS pair is 3.36 x 0.3 um. With sigma Vt 11 mV at 1 x 0.3 um
its difference is 8.5 mV sigma, 25 mV at 3 sigma, against the
architecture's 50 mV. The isolation devices are 4 um wide, so that the
latch nodes follow a bitline that falls up to 3 V/ns.

Three things were met on the way:

- The ISO edge kicks the floating bitlines. On the schematic column,
  which has no wire on its bitlines, the line still high rose to 1.88 V.
  The kick is larger on the line whose isolation device turns off later,
  the higher one, so it adds to the split, and it makes the split at ISO
  50 % grow about 2 mV/ps. The column bench's aim allows for it
  (column_small_split_aim.md).
- On the first extraction (the first sizes) sae to DOUT took 1.12 ns at
  ss_cold against 0.75 ns before, the local buffer and its wiring taking
  0.45 ns. Wider ISO and FIRE drivers, a wider NAND and 0.84 um pull-ups
  in the dout latch brought it to 0.94 ns, and 0.90 ns with the SAE wire
  of the new layout.
- The 4 um isolation drains load the bitlines, so the split develops more
  slowly: the time from the wordline to a 100 mV split went from 0.150 to
  0.194 ns at ss_cold.

## Figures

Column bench, `signoff sim signoff/holsram16.toml column --corner C`,
extracted column (the old amplifier on its own layout, the new one on the
layout drawn for it, with the SAE wire of the other columns at 2.7 fF
each), nominal sample. Before the change the small-split reads were run
on the old amplifier with SAE itself, its isolation gate, as the moment
of sampling.

| figure | before, ss_cold | after, ss_cold | before, tt | after, tt |
|---|---|---|---|---|
| small-split reads, split at sampling (mV) | 148.7, 91.8, 90.1 | 140.5, 107.5, 94.3 | | 133.9, 102.4, 94.2 |
| small_split_errors | 1 (read 16) | 0 | | 0 |
| t_sense_ns (sae 50 % to DOUT 50 %) | 0.748 | 0.902 | 0.387 | 0.531 |
| DOUT 50 % after E1, read 3 (ns) | 1.880 | 1.862 | 1.066 | 1.107 |
| t_window_ns | 1.016 | 0.835 | 1.610 | 1.505 |
| t_develop_ns | 0.150 | 0.192 | 0.057 | 0.086 |
| read_errors, hold_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

sae reaches the amplifiers about 0.18 ns earlier at ss_cold, since SAE
carries less, so DOUT of read 3 settles 18 ps earlier than before there
and 41 ps later at tt, although sae to DOUT grew by 0.15 ns.

In 30 mismatch samples at ss_cold on the extracted column
(`signoff sim signoff/holsram16.toml column --corner ss_cold --samples
30`, SAE wire of the other columns still at the earlier 7.4 fF each),
every read was right: small_split_errors 0 with split_at_sae_mv from
89.8 to 98.4 (sigma 2.25), read_errors and hold_errors 0, and t_sense_ns
from 0.906 to 0.961. Five samples at fs_cold and five at sf_hot
(`--corner fs_cold,sf_hot --samples 5`) gave no error either, with
split_at_sae_mv from 84.6 to 103.4 and from 95.5 to 101.0.

## Devices of the held-back amplifier

Drain, gate, source and bulk as in the netlist of commit 1d47047 (W and L
in um).

| device | drain | gate | source | type | W | L |
|---|---|---|---|---|---|---|
| XMpbuf | SAEN | SAE | VDD | pfet | 0.42 | 0.15 |
| XMnbuf | SAEN | SAE | VSS | nfet | 0.84 | 0.15 |
| XMpiso | ISO | SAEN | VDD | pfet | 2.52 | 0.15 |
| XMniso | ISO | SAEN | VSS | nfet | 0.42 | 0.3 |
| XMpfa | FIREB | SAE | VDD | pfet | 0.84 | 0.15 |
| XMpfb | FIREB | ISO | VDD | pfet | 0.84 | 0.15 |
| XMnfa | FIREB | ISO | nfire | nfet | 1.26 | 0.15 |
| XMnfb | nfire | SAE | VSS | nfet | 1.26 | 0.15 |
| XMpfire | FIRE | FIREB | VDD | pfet | 3.36 | 0.15 |
| XMnfire | FIRE | FIREB | VSS | nfet | 0.84 | 0.15 |
| XMisa | SA | ISO | BL | pfet | 4.0 | 0.15 |
| XMisb | SAB | ISO | BLB | pfet | 4.0 | 0.15 |
| XMna | SA | SAB | TAIL | nfet | 3.36 | 0.3 |
| XMnb | SAB | SA | TAIL | nfet | 3.36 | 0.3 |
| XMpa | SA | SAB | VDD | pfet | 1.0 | 0.15 |
| XMpb | SAB | SA | VDD | pfet | 1.0 | 0.15 |
| XMtail | TAIL | FIRE | VSS | nfet | 4.0 | 0.15 |
| XMpra | RA | SA | VDD | pfet | 0.84 | 0.15 |
| XMnra | RA | SA | VSS | nfet | 0.42 | 0.15 |
| XMprb | RB | SAB | VDD | pfet | 0.84 | 0.15 |
| XMnrb | RB | SAB | VSS | nfet | 0.42 | 0.15 |
| XMprs | RESB | FIRE | VDD | pfet | 0.42 | 0.15 |
| XMprr | RESB | RA | VDD | pfet | 0.42 | 0.15 |
| XMnrs | RESB | RA | nres | nfet | 0.84 | 0.15 |
| XMnre | nres | FIRE | VSS | nfet | 0.84 | 0.15 |
| XMpss | SETB | FIRE | VDD | pfet | 0.42 | 0.15 |
| XMpsr | SETB | RB | VDD | pfet | 0.42 | 0.15 |
| XMnss | SETB | RB | nset | nfet | 0.84 | 0.15 |
| XMnse | nset | FIRE | VSS | nfet | 0.84 | 0.15 |
| XMpq1 | Q | SETB | VDD | pfet | 0.84 | 0.15 |
| XMpq2 | Q | QB | VDD | pfet | 0.84 | 0.15 |
| XMnq1 | Q | SETB | nq | nfet | 0.84 | 0.15 |
| XMnq2 | nq | QB | VSS | nfet | 0.84 | 0.15 |
| XMpqb1 | QB | RESB | VDD | pfet | 0.84 | 0.15 |
| XMpqb2 | QB | Q | VDD | pfet | 0.84 | 0.15 |
| XMnqb1 | QB | RESB | nqb | nfet | 0.84 | 0.15 |
| XMnqb2 | nqb | Q | VSS | nfet | 0.84 | 0.15 |
| XMpo | DOUT | QB | VDD | pfet | 1.68 | 0.15 |
| XMno | DOUT | QB | VSS | nfet | 0.84 | 0.15 |

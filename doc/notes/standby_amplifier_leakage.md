# Standby current over its limit with the local sae buffer

## Failure

The standby bench at ff, 1.98 V, 125 C (`signoff sim
signoff/holsram16.toml standby --corner ff_hot`, the self-timed core with
the local-sae-buffer amplifier, commit be6d879 with its working changes)
gave i_standby_ua = 37.575 against 30 uA (controller 0.821, core 36.754).
The four-phase macro with the earlier amplifier drew 14.152 uA.

## Cause

In standby SAE is low: SAEN is high and ISO, FIREB high, FIRE low. The
pull-ups of ISO (2.52 um) and FIRE (3.36 um) are off with the whole supply
across them, at L = 0.15 um, which leaks about 0.2 uA a micron at ff,
1.98 V, 125 C (the decoder's figure, doc/notes/ctrl_decoder_leakage.md):
about 19 uA over 16 amplifiers. The replica's sae driver pull-up (12.6 um)
is off in standby too, about 2.5 uA more.

## Fix

Those three pfets are 0.20 um long, as the decoder's off pfets are; their
widths stay. In the drawn column the FIRE inverter's column moves 0.03 um
right so that its longer pull-up keeps 0.27 um of diffusion spacing to
its neighbour (KLayout difftap.3 and Magic diff/tap.3 flagged it first);
`signoff run signoff/holsram16_column.toml` then gave SIGNOFF PASS (DRC,
LVS, extraction, column reads at every corner, the layout fault).

With the change the same command gave i_standby_ua = 19.096 (controller
0.821, core 18.275).

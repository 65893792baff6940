# Sense amplifier latch: built-in offset of the drawn layout

The product carries the mirrored layout of the local sae buffer amplifier
(latch 3.36/0.3, holsram16_senseamp): offset_mv 3.52 mV at tt, 2.64 at
ss_cold, 0.88 at ff_hot, 2.78 at sf_hot and 2.93 at fs_cold (Figures
below). The rows on the 2.0/0.5 latch are those of the earlier amplifier.

With BL and BLB held apart by DC sources, the schematic amplifier flips at
0 mV and the drawn one only when BL sits 28 to 35 mV under BLB. The two
latch pairs were drawn side by side in one orientation between dummies,
each with its drain on the left. SAB's drain strip then lay between the
TAIL strips of both devices and SA's beside a dummy, so SAB coupled
0.73 fF to TAIL against 0.36 fF for SA. The two cross-overs also ran on
different metals (SAB onto the A gates in metal2, SA onto the B gates over
metal3). When the tail turns on, TAIL falls and drags SAB down further than
SA, so SA wins a tie.

## Fix

The latch is drawn mirrored about the centre line. Each pair has its
sources inside and its drains outside, with a dummy of the same size on
the outer side. The tail is two 2.0/0.15 halves on one shared TAIL strip at
the centre. SA and SAB are metal2 lines at equal distance from the centre
from the sensing band to the isolation, and both cross-overs are metal1 of
the same length (1.445 um), 0.95 um from their rows. FIRE (SAE before the
local sae buffer) comes down on both sides. The two cross-overs cannot
share one height, and the lower one (SA) sits nearer the NMOS row and its
TAIL strips. This leaves SA 0.02 fF more on TAIL than SAB and a few
millivolts of offset. On the 2.0/0.5 latch, swapping the two heights
moved the offset at tt from +1.0 mV to -1.3 mV.

The latch_offset bench (benches/latch_offset.sp) measures the flip point
of the extracted column and of the schematic twin in one deck, by a
fixed-count bisection of BL - BLB, and prints the difference. The row
latch_offset holds it within 10 mV at every corner. The planted fault
tests/faults/latch_asymmetric.patch draws the pairs side by side again.

## Figures

`signoff sim signoff/holsram16.toml latch_offset --corner C`, offset_mv.
The rows on the 2.0/0.5 latch were run on the earlier amplifier's tree,
with the other columns' SAE pins those of the local sae buffer and the
schematic twin's bitlines at 11.3 fF each; their schematic flip point was
within 0.07 mV of 0.

| layout | schematic | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| pairs side by side | latch 2.0/0.5 | -35.4 | -27.8 | -28.1 | | |
| mirrored | latch 2.0/0.5 | 1.17 | 0.88 | -1.76 | | |
| mirrored | local sae buffer, latch 3.36/0.3 | 3.52 | 2.64 | 0.88 | 2.78 | 2.93 |
| pairs side by side (planted fault) | local sae buffer, latch 3.36/0.3 | -21.2 | -15.7 | -36.3 | -22.4 | -15.8 |

The two rows of the local sae buffer amplifier: commit 23b1aad, run as
`signoff sim -j 1 --out DIR signoff/holsram16.toml latch_offset --corner C`
(-j 2 at tt), the fault row on a copy of that tree with
tests/faults/latch_asymmetric.patch applied and `make layout` run. The
bench there holds the schematic twin's BL at 11.3 fF and BLB at 11.5 fF,
the node capacitance of each in the drawn column, so the schematic flips
at -0.22 mV (tt, ff_hot) or -0.07 mV (ss_cold, sf_hot, fs_cold); the
drawn column flips at +0.66 to +3.30 mV. The planted fault passes DRC and
LVS (`signoff run signoff/holsram16_column.toml --only drc,lvs` on the
patched copy).

Extracted coupling of the latch nodes to TAIL (fF):

| layout | SA | SAB |
|---|---|---|
| pairs side by side, latch 2.0/0.5 | 0.360 | 0.727 |
| mirrored, latch 2.0/0.5 | 0.312 | 0.295 |
| mirrored, latch 3.36/0.3 | 0.595 | 0.571 |
| pairs side by side (planted fault), latch 3.36/0.3 | 0.598 | 0.868 |

The two rows of the 3.36/0.3 latch are from the extractions of the runs
above (commit 23b1aad and its patched copy).

## Decision time, step and cost

The bench first took dout at 1.5 ns as the decision. Near the flip point
both latch nodes of the 2.0/0.5 latch sat near 0.7 V for up to 3 ns at
ss_cold before they parted, while both set and reset inputs of the dout
latch were low, so a late latch read as 0 and the flip point moved by
5 mV. It now takes the sign of SA - SAB at 2.5 ns, and checks the full
dout only at the ends of the bracket. On the 3.36/0.3 latch the sign at
1.5, 1.8 and 4 ns gave the same flip points at ss_cold.

Against a 5 ps step limit, 10 ps kept the flip points at tt and ss_cold
within one halving (0.15 mV). At ff_hot the extracted flip point moved
between 1.0 and 3.7 mV over step limits of 2 to 20 ps and reltol of
1e-3 and 1e-5, with no trend, while the schematic's stayed put, so the
extracted figure carries about 1.5 mV of numerical spread there (a change
of the schematic twin's bitline load alone moved it from 0.15 to
1.32 mV).

Each corner runs 13 transients of 2.5 ns: 3445 time points, 10.2 to
12.2 s of ngspice time (`rusage all`) and 276 MB, in the runs of commit
23b1aad and its patched copy above. An earlier version, with the other 14
amplifiers in full as the SAE load, took 61 s at tt.

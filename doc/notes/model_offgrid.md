# Model against the macro off the grid (design review M11, M8)

The model bench compares the model with the whole macro on transistors at
each sign-off corner. Four of the five corners sit on grid points of the
timing table, where the model reads one row and no interpolation is
tested; tt (1.8 V, 27 C) is the only sign-off point off the grid. One
further point off the grid is run outside CI, at the slow process in the
middle of both ranges:

    make model-offgrid

which runs `signoff sim signoff/holsram16.toml model --corner ss_cold
--at vdd=1.8 --at temp=27 --samples 0 --out build/model-offgrid` (res and
cap high, as at ss_cold). The block decks run at all four grid points of
process ss, and the model interpolates between them.

## Figures (run on 579bafe, 2026-12-26)

| figure | ss, 1.8 V, 27 C | ss_cold (on the grid) | tt (off the grid) |
|---|---|---|---|
| model_access_ns | 3.9560 | 4.4030 | 3.6450 |
| transistor_access_ns | 3.8626 (reads 3.8620, 3.8626) | 4.3993 | 3.5645 |
| access_error_pct | 2.434 | 0.125 | 2.487 |
| model and transistor read errors | 0, 0 | 0, 0 | 0, 0 |
| setup_ns, hold_ns (from the table) | 0.8269, -0.2075 | 1.1016, -0.2969 | 0.6654, -0.1654 |
| clk_wl, clk_sae, sae_dout, develop, write, precharge (ns) | 2.0581, 0.9018, 0.5537, 0.0963, 0.2883, 1.7484 | 2.6448, 1.1467, 0.7555, 0.1471, 0.3568, 2.1616 | |

The model is 93 ps slow off the grid at ss, as it is 80 ps slow at tt,
against 4 ps on the grid: between its grid points the bilinear table
gives more than the transistors, as a line between two points does for a
delay that falls more steeply near 1.62 V than near 1.98 V. The error stays within the 15 % of model_access
and on the safe side. The ss_cold and tt columns are those of the
`make model-table` run of the same commit.

Cost: 1 ngspice session a deck, 12 block decks three at a time and the
macro deck alone, 876 s of ngspice time (capture 136, 130, 138, 129;
column 22, 19, 21, 19; path 34, 34, 39, 36; macro 178), 437 s of ngspice
wall time, 448 s for the make target with its builds up to date, beside
one access run and other work on the machine.

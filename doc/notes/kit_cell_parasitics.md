# Kit cells from their extracted layout

The kit's standard-cell SPICE has no junction areas and no wiring, so every
kit cell on the controller's and the core's paths ran faster in the benches
than it will on silicon. signoff simulates a kit cell from its extracted
layout (capacitance only) when its [[cell]] entry says `parasitics = "c"`.

## First try refused

With only name and parasitics in each [[cell]], `signoff sim` stopped with
"schematic of sky130_fd_sc_hd__dlclkp_1: there is no file
spice/sky130_fd_sc_hd__dlclkp_1.sp". The [library] schematic pattern,
spice/{cell}.sp, applies to [[cell]] entries too, and the extraction reads
the schematic for the cell's ports. Each entry now names the kit's SPICE
file as its schematic.

## Cells and effect

Extracted: dlclkp_1 and dlclkp_4 (clock gates), dfrtp_1 (the controller's
flip-flops), clkdlybuf4s50_1 and dlymetal6s2s_1 (delay cells), buf_2
(wlen, address and data buffers) and buf_12 (pre_b and sae). Access bench,
`signoff sim -j 1 signoff/holsram16.toml access --corner C`:

| figure | tt, kit SPICE | tt, extracted | ss_cold, kit SPICE | ss_cold, extracted |
|---|---|---|---|---|
| t_access_ns | 3.181 | 3.350 | 3.673 | 3.988 |
| t_window_ns | 1.828 | 1.609 | 1.409 | 0.994 |
| t_develop_ns | 0.044 | 0.044 | 0.101 | 0.102 |
| read_margin_ns | 1.784 | 1.565 | 1.308 | 0.892 |
| t_wl_pre_ns | 1.753 | 1.519 | 1.295 | 0.840 |
| t_wlen_lead_ns | 0.347 | 0.463 | 0.567 | 0.762 |
| ngspice seconds | 351 | 365 | 384 | 392 |

The wordline path holds more kit cells than the sae path (clock gate,
flip-flop, two delay cells and a buffer against a flip-flop and a buffer),
so the window shrinks by 0.22 ns at tt and 0.42 ns at ss_cold. The run
times were taken with six to nine ngspice runs sharing the eight cores,
so they differ by less than the machine's load does.

# Step settings of the transient decks

The first decks ran every transient with a 20 ps print step and a 20 ps
step limit, and the sign-off run took 63 minutes, 31 to 34 of them in each
pattern run. Each whole-core deck was run again at tt and ss_cold with the
print step equal to the step limit, 10 ps being the reference, and the
largest step that keeps every printed figure was taken: t_access_ns within
10 ps, power within 1 %, and bits_ok, read and hold errors unchanged.

The runs were made with `signoff sim signoff/holsram16.toml BENCH --corner
tt,ss_cold -j 2`, six to nine ngspice runs sharing the eight cores, so the
seconds compare within a table better than across tables. The pattern runs
had column 15 on the schematic and the first delay cells; the access,
power and standby runs had the drawn column extracted, the new delay cells
and the first wire estimates, with the kit cells on their SPICE; the
column runs had the netlists of this change.

## Pattern (bits_ok, seconds)

| step | tt | ss_cold |
|---|---|---|
| 10 ps | 512, 1932 | 512, 1867 |
| 50 ps | 512, 753 | 512, 697 |
| 100 ps | 512, 540 | 512, 538 |

At 100 ps the four 1.5 V points gave 512 too (tt at 0 and 70 C 552 and
525 s, ss_cold 587 and 604 s). The pattern deck runs at 100 ps.

## Access (ns; seconds)

| step | corner | t_access | t_window | t_develop | t_wl_pre | t_wlen_lead | errors | seconds |
|---|---|---|---|---|---|---|---|---|
| 10 ps | tt | 3.314 | 1.837 | 0.060 | 1.761 | 0.340 | 0, 0 | 524 |
| 20 ps | tt | 3.318 | 1.826 | 0.059 | 1.750 | 0.348 | 0, 0 | 338 |
| 50 ps | tt | 3.334 | 1.818 | 0.055 | 1.741 | 0.372 | 0, 0 | 231 |
| 100 ps | tt | 3.324 | 1.818 | 0.053 | 1.752 | 0.371 | 0, 0 | 212 |
| 10 ps | ss_cold | 3.934 | 1.415 | 0.125 | 1.297 | 0.562 | 0, 0 | 558 |
| 20 ps | ss_cold | 3.935 | 1.406 | 0.124 | 1.292 | 0.567 | 0, 0 | 391 |
| 50 ps | ss_cold | 3.954 | 1.371 | 0.118 | 1.266 | 0.578 | 0, 0 | 273 |
| 100 ps | ss_cold | 3.957 | 1.397 | 0.106 | 1.261 | 0.580 | 0, 0 | 245 |

Only 20 ps keeps t_access within 10 ps (4 ps at tt, 1 ps at ss_cold); 50 ps
is 20 ps off. The access deck stays at 20 ps.

## Power (mW; seconds)

| step | tt | ss_cold |
|---|---|---|
| 10 ps | 0.6829, 453 | 0.4601, 493 |
| 50 ps | 0.6794 (-0.5 %), 179 | 0.4581 (-0.4 %), 212 |
| 100 ps | 0.6769 (-0.9 %), 169 | 0.4567 (-0.7 %), 197 |

read_errors was 0 in every run. The power deck runs at 50 ps, which keeps
half the allowed 1 % at less than half the cost of 10 ps; 100 ps saves
little more and comes close to the bound.

## Standby (uA; seconds)

| step | tt | ss_cold |
|---|---|---|
| 10 ps | 1.7005, 370 | 1.5165, 412 |
| 100 ps | 1.6931 (-0.4 %), 114 | 1.5148 (-0.1 %), 153 |

The standby figure is the mean supply current over the last 20 ns, long
after the clock has stopped. The standby deck runs at 100 ps.

## Column (ns, mV; seconds)

| step | corner | t_window | t_develop | split_300ps | t_sense | errors | seconds |
|---|---|---|---|---|---|---|---|
| 10 ps | tt | 1.620 | 0.059 | 1045.1 | 0.386 | 0, 0 | 57 |
| 20 ps | tt | 1.610 | 0.057 | 1045.5 | 0.387 | 0, 0 | 36 |
| 50 ps | tt | 1.591 | 0.053 | 1043.8 | 0.387 | 0, 0 | 25 |
| 10 ps | ss_cold | 1.023 | 0.150 | 419.6 | 0.748 | 0, 0 | 59 |
| 20 ps | ss_cold | 1.016 | 0.149 | 419.9 | 0.748 | 0, 0 | 35 |
| 50 ps | ss_cold | 0.975 | 0.144 | 425.7 | 0.752 | 0, 0 | 23 |

At 50 ps the window moves by up to 48 ps, so the column deck stays at
20 ps. The column's figures come from its own bench at the drawn column,
with the wire of the other columns from its extraction.

## Model bench (ns, %; seconds)

The model bench was run whole with `signoff sim signoff/holsram16.toml model
--corner tt` and `--corner ss_cold`, once with its own steps (the path,
column and macro decks at 20 ps, the capture deck at 50 ps) and once with
every deck at 10 ps (MODEL_BENCH_STEP=10p), three ngspice runs at a time
beside other work on the machine. The figures are those that the bench
prints, at the corner's own point; the seconds are the ngspice time of each
deck, summed over its runs, and the bench's wall time. The tt runs had the
first column deck, which started row 15 from a nodeset
(doc/notes/model_dout_start_state.md); at tt that start held.

| steps | corner | access (model, transistors) | error % | clk_wl | clk_sae | sae_dout | develop | write | precharge | setup | hold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 ps | tt | 3.6450, 3.5663 | 2.385 | 1.6886 | 0.7357 | 0.4615 | 0.0704 | 0.2224 | 1.4411 | 0.2695 | 0.1914 |
| own | tt | 3.6480, 3.5685 | 2.500 | 1.6970 | 0.7360 | 0.4634 | 0.0697 | 0.2229 | 1.4411 | 0.2695 | 0.2012 |
| 100 ps | tt | 3.6610, 3.5822 | 2.656 | 1.7253 | 0.7419 | 0.4689 | 0.0596 | 0.2298 | 1.4809 | 0.2695 | 0.2012 |
| 10 ps | ss_cold | 4.4080, 4.4029 | 0.169 | 2.6390 | 1.1516 | 0.7559 | 0.1477 | 0.3560 | 2.1612 | 0.4258 | 0.2891 |
| own | ss_cold | 4.4070, 4.4039 | 0.094 | 2.6448 | 1.1509 | 0.7558 | 0.1468 | 0.3568 | 2.1608 | 0.4258 | 0.2891 |

Read errors were 0 in every run, of the model and of the transistors. At
its own steps every printed time stays within 10 ps of the 10 ps run (clk_wl
8.4 ps at tt, the largest), and setup and hold within one step of the
capture search (19.5 ps), and access_error_pct within 0.12 points; of the
table's rows, clk_wl at 1.98 V, 125 C moves
the most, by 10.3 ps at tt. With every deck at 100 ps the access times move
by 16 ps and clk_wl by 28 ps.

| steps | corner | capture | column | path | macro | wall |
|---|---|---|---|---|---|---|
| 10 ps | tt | 1525 | 112 | 136 | 312 | 12 min 45 s |
| own | tt | 554 | 71 | 75 | 200 | 5 min 14 s |
| 100 ps | tt | 509 | 54 | 51 | 147 | 4 min 34 s |
| 10 ps | ss_cold | 1608 | 119 | 119 | 319 | 13 min 25 s |
| own | ss_cold | 583 | 75 | 75 | 228 | 5 min 38 s |

The path, column and macro decks run at 20 ps, as the access and column
decks do, since 100 ps moves their times by more than 10 ps. The capture
deck runs at 50 ps. At 100 ps its search found the same offsets at both
corners, in 509 s of ngspice time at tt (8 % less) and 515 s at ss_cold
(10 % more, with other work on the machine): the edges of its inputs and
clock, not the step limit, set most of its time steps.

With the controller taken from the flow's routed netlist (96 kit cells,
each from its extracted layout) the capture deck's fifteen runs took 250
to 340 s at each grid point. It now runs the hold and the setup search in
the same transients (hold at the first access, setup at the second and
third), over 25.5 ns, with six steps over 1.5 ns for each search (23.4
ps). The model bench at ss_cold (`signoff sim signoff/holsram16.toml
model --corner ss_cold`, three ngspice runs at a time) then gave setup
1.1016 ns and hold -0.2969 ns, against 1.0703 and -0.2969 ns from the
fifteen runs at 19.5 ps, the same model and transistor access times
(4.403 and 4.3995 ns), 100 to 113 s a capture deck, 13.5 minutes of
ngspice time and 4 minutes 50 s of wall time, against 19.0 and 6 minutes
36 s.

## Device bypass (ngspice's bypass=1)

With `.option bypass=1` a device whose terminal voltages have moved less
than the tolerances since its last evaluation keeps that evaluation; in a
core where one row of 16 moves at a time most devices qualify. Each
transient deck of the macro (access, pattern, power, standby, column and
the model bench's four) was run with and without it, by `signoff sim` at
the points below or by ngspice on signoff's own decks. Every printed figure
stayed within the bounds above:

| deck | point | figure | without | with |
|---|---|---|---|---|
| access | tt | t_access_ns | 3.5636 | 3.5634 |
| access | tt | read_margin_ns | 1.5431 | 1.54305 |
| access | tt | t_window_ns, t_wl_pre_ns, t_wlen_lead_ns | 1.5998, 1.48742, 0.46222 | 1.59978, 1.48744, 0.4622 |
| access | tt | bl_split_mv, wl_glitch_mv | 1771.5, 15.50 | 1772.8, 15.52 |
| access | tt, 1.5 V, 0 C | t_access_ns, read_margin_ns | 4.2508, 0.81615 | 4.2503, 0.8159 |
| access | tt, 1.5 V, 0 C | t_wl_pre_ns, t_wlen_lead_ns, t_develop_ns | 0.88069, 0.82851, 0.141 | 0.88044, 0.82888, 0.1412 |
| column | tt | split_300ps_mv, t_window_ns, t_sense_ns | 1045.5, 1.6097, 0.38711 | 1044.2, 1.6099, 0.38682 |
| column | ss_cold | split_300ps_mv, t_window_ns, t_sense_ns | 419.93, 1.0162, 0.748 | 419.43, 1.016, 0.7476 |
| power | tt | power_mw | 0.96955 | 0.96866 (-0.09 %) |
| model | tt | access_error_pct, develop_ns, precharge_ns | 2.49, 0.0697, 1.4411 | 2.488, 0.0698, 1.4416 |
| model | ss_cold | access_error_pct, transistor_access_ns | 0.13, 4.399 (sign-off run on 7a6ed8c) | 0.125, 4.3993 |
| capture | tt process, 1.62 V, -40 C | setup_ns, hold_ns | 0.84375, -0.22656 | 0.84375, -0.22656 |
| pattern | tt, ss_cold | bits_ok | 512, 512 | 512, 512 |

Read, hold and capture errors were 0 in every run, and the model's other
table entries and its setup and hold did not move. The power and pattern
runs with bypass also skipped ngspice's direct start of the operating point
(noopiter), which at tt gave the same operating point to the last digit
(doc/notes/nodeset_start_state.md); the figures of the pattern runs are
counts.

Side by side, on the same machine load: the capture deck at tt, 1.62 V,
-40 C took 197 s against 237 s; the pattern deck run to 120 ns 220 s
against 286 s; the column deck 67 s against 75 s at tt and 62 s against
93 s at ss_cold; and the access deck's transient at tt spent 313 s in
device evaluation against 538 s. Every transient deck of the macro runs
with bypass=1; the cell benches (snm, write) are DC sweeps and keep
ngspice's default.

With bypass and the start-state conductances (274fed1) the pattern deck
was also run at a 200 ps step, by ngspice on the decks of that commit's
sign-off run, four runs side by side: bits_ok 512 at tt and ss_cold at both
steps, 625 s against 662 s at tt and 583 s against 613 s at ss_cold. The
deck stays at 100 ps: the clock's and the controller's edges, not the step
limit, set most of its time points, and 5 % does not pay for a coarser
step.

## Access: trap at a 40 ps step limit against a 10 ps reference

Tolerance, stated before the comparison: every time within 5 ps of the
reference, bl_split_mv and wl_glitch_mv within 3 mV, the error counts
identical. The reference is the deck with gear at a 10 ps print step and
step limit (`tran 10p 121.01n 0 10p`), at the nine points that signoff
runs it: the five corners and tt and ss_cold at 1.5 V, 0 and 70 C. The
reference runs were made by `signoff sim signoff/holsram16.toml access
--corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 3 --samples 0` on a copy of
the project with that one line changed, three at a time beside three to
nine runs of other work on the eight cores; the trap runs with `.option
klu bypass=1 method=trap` and `tran 40p 121.01n 0 40p`, one point a
`signoff sim` (`--corner tt --at vdd=1.8 --at temp=27`), beside two to
three other runs of this comparison and other work. Times in ns, splits
in mV; seconds are ngspice's total elapsed time (`rusage all`).

| point | step | t_access | t_window | t_develop | read_margin | t_wl_pre | t_wlen_lead | bl_split | wl_glitch | errors | points, rejected | seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | gear 10 ps | 3.5620 | 1.6080 | 0.0589 | 1.55022 | 1.49481 | 0.45723 | 1775.4 | 15.67 | 0, 0, 0 | 12910, 0 | 665 |
| tt | gear 20 ps (bypass run above) | 3.5634 | 1.59978 | | 1.54305 | 1.48744 | 0.4622 | 1772.8 | 15.52 | 0, 0, 0 | | |
| tt | trap 40 ps | 3.5690 | 1.59735 | 0.05624 | 1.54111 | 1.48791 | 0.46528 | 1772.4 | 15.45 | 0, 0, 0 | 3917, 40 | 330 |
| tt | trap 20 ps | 3.5622 | 1.60734 | 0.0586 | 1.5499 | 1.49242 | 0.45741 | 1773.9 | 15.59 | 0, 0, 0 | 6862, 0 | 460 |
| ss_cold, 1.5 V, 0 C | trap 20 ps | 4.89197 | 0.59395 | 0.2029 | 0.39241 | 0.38523 | 1.00649 | 1126.3 | 9.83 | 0, 0, 0 | 6862, 0 | 476 |
| ss_cold | gear 10 ps | 4.39861 | 0.99406 | 0.1493 | 0.84626 | 0.80785 | 0.75845 | 1620.0 | 9.49 | 0, 0, 0 | 12910, 0 | 736 |
| ff_hot | gear 10 ps | 3.3019 | 1.8643 | 0.0206 | 1.84478 | 1.74769 | 0.35455 | 1968.2 | 21.85 | 0, 0, 0 | 12910, 0 | 664 |
| sf_hot | gear 10 ps | 3.82743 | 1.38261 | 0.0523 | 1.33176 | 1.22954 | 0.58069 | 1587.6 | 15.79 | 0, 0, 0 | 12910, 0 | 818 |
| fs_cold | gear 10 ps | 3.8236 | 1.34042 | 0.1329 | 1.20866 | 1.28863 | 0.60217 | 1620.0 | 12.81 | 0, 0, 0 | 12910, 0 | 815 |
| tt, 1.5 V, 0 C | gear 10 ps | 4.2476 | 0.96392 | 0.1420 | 0.82338 | 0.88675 | 0.82554 | 1500.0 | 11.11 | 0, 0, 0 | 12910, 0 | 855 |
| tt, 1.5 V, 0 C | gear 20 ps (bypass run above) | 4.2503 | | 0.1412 | 0.8159 | 0.88044 | 0.82888 | | | 0, 0, 0 | | |
| tt, 1.5 V, 70 C | gear 10 ps | 4.0893 | 1.09783 | 0.1241 | 0.97512 | 0.99767 | 0.73827 | 1496.6 | 14.35 | 0, 0, 0 | 12910, 0 | 820 |
| ss_cold, 1.5 V, 0 C | gear 10 ps | 4.89193 | 0.59268 | 0.2030 | 0.39148 | 0.38502 | 1.00700 | 1122.8 | 9.83 | 0, 0, 0 | 12910, 0 | 856 |
| ss_cold, 1.5 V, 70 C | gear 10 ps | 4.63581 | 0.76897 | 0.1768 | 0.59394 | 0.56583 | 0.90734 | 1367.4 | 13.33 | 0, 0, 0 | 12910, 0 | 839 |

At tt, trap at 40 ps is off the reference by +7.0 ps in t_access, -10.7 ps
in t_window, -9.1 ps in read_margin, -6.9 ps in t_wl_pre and +8.1 ps in
t_wlen_lead, against the 5 ps bound; bl_split_mv is 3.0 mV low. It is not
taken: the access deck stays at gear with a 20 ps step limit, and the
other eight points were not run with trap once tt had missed. Its cost was
330 s against 665 s for the reference beside it (3917 time points and 40
rejected against 12910 and none).

The current gear 20 ps deck does not hold 5 ps against this reference
either: at tt it is 7.2 ps low in read_margin, 8.2 ps in t_window and
7.4 ps in t_wl_pre (the bypass runs above, same deck), and in the sign-off
run of d75135e it gave read_margin 0.839 ns at ss_cold (reference 0.84626,
-7.3 ps), 0.385 ns at ss_cold, 1.5 V, 0 C (0.39148, -6.5 ps) and
t_wlen_lead 0.361 ns at ff_hot (0.35455, +6.5 ps). Its offsets all make
the margins smaller except t_wlen_lead at ff_hot. Trap at 40 ps is as far
off in the margins (within 2.4 ps of gear 20 ps at tt) but 5.6 ps further
in t_access. A cut of the access deck's step needs a bound of about 10 ps
on the margins, decided first, and the nine points run against this
reference.

Trap with a 20 ps limit (`tran 20p 121.01n 0 20p`), run at tt only
beside three model block decks, came within 2.4 ps (t_wl_pre) and 1.5 mV
of the reference in every figure, closer than gear at 20 ps, in 460 s
(6862 time points, none rejected) against 665 s for the reference. At
ss_cold, 1.5 V, 0 C it was within 1.3 ps but bl_split_mv 3.5 mV high
(over the 3 mV bound), in 476 s against 856 s. At ss_cold itself the run
stopped at the start-state check (access_ss_cold_start_state.md). Its
cost against gear at 20 ps was not measured side by side, and six points
were not run, so it is not taken either; trap at 20 or 30 ps
is the next access setting to compare at the nine points.

## Model bench: block decks at the corner's grid point

Where the corner sits on a grid point of the table (1.62 or 1.98 V by -40
or 125 C), the bilinear weights of the other three points are zero, so
the bench runs its three block decks at that point alone and gives the
model the three other rows from the committed table
(model/holsram16_timing.tab); it checks that the figures read from that
full grid at the corner equal the row it ran, to the last bit. ss_cold,
ff_hot, sf_hot and fs_cold sit on grid points; tt (1.8 V, 27 C) and any
`--at` point off the grid run all four, as `make model-table` does
everywhere (MODEL_BENCH_GRID=full). The block decks at a time follow the
cores that the bench may use (nproc, which follows CPU affinity; signoff
sets OMP_NUM_THREADS=1, which nproc would otherwise return) and the
memory (1.1 GB a block deck), at most three.

Tolerance: every printed figure the same to its last printed digit (the
decks at the point are unchanged). `signoff sim signoff/holsram16.toml
model --corner ss_cold --at vdd=1.62 --at temp=-40 --samples 0`, before on
the committed bench (two block decks at a time) beside two pattern runs,
after on this one under `taskset -c 6,7` (two block decks at a time)
beside two pattern runs and other work:

| figure | before | after |
|---|---|---|
| access_error_pct | 0.125 | 0.125 |
| model_access_ns | 4.4030 | 4.4030 |
| transistor_access_ns | 4.3993 | 4.3993 |
| setup_ns | 1.1016 | 1.1016 |
| hold_ns | -0.2969 | -0.2969 |
| clk_wl, clk_sae, sae_dout, develop, write, precharge (ns) | 2.6448, 1.1467, 0.7555, 0.1471, 0.3568, 2.1616 | the same |
| model and transistor read errors | 0, 0 | 0, 0 |

| cost (ngspice s) | before | after |
|---|---|---|
| capture decks | 156, 147, 172, 156 | 146 |
| column decks | 22, 28, 25, 27 | 27 |
| path decks | 39, 37, 43, 35 | 33 |
| macro deck | 213 | 205 |
| sum of ngspice time | 1100 (13 sessions) | 412 (4 sessions), -63 % |
| ngspice wall time of the bench | 660 s | 351 s |

At tt (1.8 V, 27 C, off the grid) the bench runs the same twelve block
decks and macro deck as before. In the `make model-table` run of 579bafe
(MODEL_BENCH_GRID=full, one corner at a time, three block decks at a
time) it gave access_error_pct 2.487, model_access_ns 3.6450,
transistor_access_ns 3.5645, setup_ns 0.6654 and hold_ns -0.1654, the
same as the sign-off run of d75135e for the first three, and its tt and
ss rows are those of the committed table to the last digit (setup and
hold at tt are read from them: 0.6654 and -0.1654); 1103 s of ngspice
time in 13 sessions, 514 s of wall time. At ss_cold with all four points
that run gave the figures above, in 1159 s of ngspice time.

## Pattern: logic clock and trap integration

The bench clock of the pattern deck fed only the bridge into Icarus: in
the deck written by signoff the node clk connects to Rclk and to the
adc_bridge Ain, and the core (holsram16_core has no clock pin), the
output loads and the start state do not name it. A d_osc at 400 MHz with
init_phase -3.744 degrees (26 ps) replaces the pulse source and its
100 ohm: in a short check deck its edges came at 1.2765 ns + 2.5 ns k
through a 1 ps dac_bridge, against 1.277 ns for the pulse through the
adc_bridge, over all 262 periods. The deck also runs with method=trap in
place of the configuration's gear, and its transient moved into .control
(for the start-state check). Tolerance: bits_ok identical (512). Runs by
`signoff sim signoff/holsram16.toml pattern --corner C --at vdd=V --at
temp=T --samples 0 -j 1`, before (committed deck) and after side by side,
with one to two more runs of this work and other work on the machine:

| point | before: bits_ok, seconds | after: bits_ok, seconds | after: time points, rejected, iterations |
|---|---|---|---|
| tt, 1.8 V, 27 C | 512, 791 | 512, 496 (-37 %) | 8352, 984, 38105 |
| ss_cold, 1.62 V, -40 C | 512, 686 | 512, 449 (-35 %) | 8124, 714, 36690 |
| ss_cold, 1.5 V, 0 C | 512, 665 | 512, 421 (-37 %) | 7931, 691, 35437 |

The 1.5 V runs were not side by side: before beside the clean-clone
pattern run and the model bench, after beside the model bench. Every
after run also printed "start state held in 272 of 272 cells and dout
latches". The committed deck printed no `rusage`; the seconds are
ngspice's total elapsed time, which it prints in either case. The pattern
deck takes the logic clock and trap.

## Column bench on the self-timed macro: 40 ps not taken

The column bench of the self-timed macro (replica-timed reads and three
small-split reads, 189 ns) took 85 to 125 s at 20 ps a run with other
runs beside it, and its 95 runs are the largest share of CI. A copy at a
40 ps step and step limit (`signoff sim` of each at tt, ss_cold, ff_hot,
sf_hot and fs_cold, nominal sample, commit b08fafb, side by side)
took 72 to 82 s (-16 to -38 %), but moved the small-split landing by up
to 14 mV (small_split_mv 117.3 against 103.2 at ss_cold, a miss of 17.3
mV against the bench's 10 mV), clk to DOUT by up to 48 ps and the split
at sae by up to 18 mV. The bench keeps 20 ps.

# holsram16

holsram16 is a 256-bit (16 words by 16 bits) synchronous 6T SRAM macro on
SKY130 (sky130A, nfet_01v8 and pfet_01v8 under logic rules). It serves as the
scratch register file of an accelerator and reads in 5 ns from -40 to 125 C
and from 1.62 to 1.98 V. One word is one row, so every access reads or writes
all 16 cells of the selected wordline and no cell is half-selected.

## 1 Block diagram

The macro consists of the access controller, the sequencing block, the
row decoder, sixteen columns and the replica column, as shown below.

```
 clk rst_n ce we addr[3:0] din[15:0]
   |    |   |  |     |         |
 +-v----v---v--v-----v---------v-------------------------------+
 | holsram16_ctrl: flip-flops on clk with an enable; act from   |
 | the rising edge's flip-flop to the falling edge's; wr        |
 | (sky130_fd_sc_hd, stock OpenROAD flow)                       |
 +--+------+---------+--------------+-----------------+--------+
    |     act        wr          a_q[3:0]          d_q[15:0]   ready
    |      |          |             |                 |
 +--v------v----------v---+   kit buffers             |
 | holsram16_seq: dummy   |         |                 |
 | decode path -> wlen,   |  +------v--------------+  |
 | replica wordline,      |  | 2 x holsram16_predec|  |
 | wden, precharge        |  | 16 x holsram16_wldrv|  |
 | interlock              |  +------+--------------+  |
 +--+-----+------+--------+         | wl[15:0]        |
  pre_b  rwl   wden  ^ sae          |                 |
    |     |      |   |   +----------v-----------------v-------+
    |     |      |   |   | 16 columns: holsram16_precharge,   |
    +-----|------+---|-->| 16 cells, holsram16_writedrv,      |
    |     v          |   | holsram16_senseamp (local sae      |
    |  +-------------+-+ | buffer, PMOS isolation, latch);    |
    +->| holsram16_     | | column 15 drawn and extracted      |
       | replica: 17th  | +------------------+-----------------+
       | column, trip,  |--- sae ---------->  | dout[15:0]
       | sae driver     |
       +----------------+
```

One rising edge of a 100 MHz clock starts one access. The controller
captures address, data and we in flip-flops with an enable, raises act at
the rising edge and lowers it at the falling one, and holds wr through a
write. The core times the rest:

| event | read | write |
|---|---|---|
| rising edge | precharge off (clk in the interlock); act high | precharge off; act and wr high |
| act through the dummy decode path | wlen high: the row and the replica wordline rise | wlen high: the row and the replica wordline rise, then wden |
| replica bitline at its trip point | sae high: the amplifiers fire and dout loads; sae lowers wlen | none (wr holds the trip gate off) |
| falling edge | none (the row closed at sae) | wlen low: the row and the replica wordline close, then wden |
| clk, replica wordline and wden all low | precharge on; sae falls | precharge on |

## 2 Results

The figures below come from the sign-off run that `.ci/run` made in a
clean clone of commit 0f547a6 on 2026-12-27, with an empty HOME (`signoff
run -j 7`). Column 15 is drawn and simulated from its extraction
(capacitance only) in every bench of the macro, with the other fifteen
columns on the schematic and the wire loads, the amplifier's included,
taken from the drawn column. The cells, decoder, precharge, sequencing
block and replica run from their schematics, the controller as the stock
flow's routed netlist, and the kit cells of the sequencing block and the
address and data paths from their extracted layout. The model rows
compare the real-number model with the whole macro on transistors at each
corner. The datasheet (doc/datasheet.rst) gives the timing, margins,
power and area in full. The table lists each row with its limit, its
worst figure and the corner where that occurs.

| row | limit | worst | where | from |
|---|---|---|---|---|
| function_tt | at least 512 bits | 512 | tt | column 15 extracted |
| function | at least 512 bits | 512 | every corner | column 15 extracted |
| function_1v5 (stretch) | at least 512 bits | 512 | tt and ss_cold at 1.5 V, 0 and 70 C | column 15 extracted |
| read_snm | at least 110 mV | 302.45 mV | sf_hot, 125 C | schematic cell |
| read_snm_3sigma | at least 30 mV | 227.13 mV | sf_hot, 125 C | schematic cell |
| read_snm_3sigma_stretch | at least 60 mV | 227.13 mV | sf_hot, 125 C | schematic cell |
| snm_methods_agree | at most 10 mV | 0.5 mV | ss_cold, -40 C | schematic cell |
| hold_snm (recorded) | none | 582.07 mV | lowest of ten points | schematic cell |
| write_margin | at least 200 mV | 382.66 mV | fs_cold, 125 C | schematic cell |
| read_access | at most 5 ns | 3.648 ns | ss_cold | column 15 extracted |
| bitline_split | at least 100 mV | 766.96 mV | ff_hot | column 15 extracted, sae from the replica |
| read_mismatch | 0 bits | 0 | ss_cold, sf_hot (30 samples each) | column 15 extracted |
| standby_current | at most 30 uA | 19.096 uA | ff_hot | column 15 extracted |
| power | at most 1 mW | 0.9837 mW | tt | column 15 extracted |
| model_access | at most 15 % | 5.579 % | tt | model against the macro, column 15 extracted |
| logic_bench | 0 checks | 0 | Icarus | controller RTL in the model |
| reset_unknown | 0 outputs | 0 | Icarus | controller RTL and routed netlist |
| flow_setup_slack | at least 0 ns | 0.04145 ns | slow and fast libraries, 5 % derate | routed controller |
| flow_hold_slack | at least 0 ns | 0.16112 ns | slow and fast libraries, 5 % derate | routed controller |
| flow_violations | 0 markers | 0 | routing DRC and antennas | routed controller |
| read_mismatch_fs (project) | 0 bits | 0 | fs_cold (30 samples) | column 15 extracted |
| sense_100mv (project) | 0 bits | 0 | ss_cold, fs_cold, sf_hot (30 samples each) | column 15 extracted, sae fired at a 100 mV split |
| small_split_aim (project) | at most 10 mV | 5.57 mV | ff_hot | column 15 extracted, nominal sample |
| replica_split (project) | at least 100 mV | 339.76 mV | fs_cold, mean less 3 sigma of 30 samples | column 15 extracted, replica under the same seed |
| dout_hold, access_hold, access_reads (project) | 0 bits | 0 | every corner | column 15 extracted |
| input_capture (project) | 0 bits | 0 | every corner, inputs 50 to 200 ps after E0 | column 15 extracted |
| input_hold (project) | at most 0.05 ns | -0.180 ns | ff_hot | controller netlist, capture deck |
| model_read_access (project) | at most 5 ns | 3.522 ns | ss_cold | model |
| read_margin (project) | at least 0 ns | 0.206 ns | ff_hot | column 15 extracted |
| read_margin_1v5 (project) | at least 0 ns | 0.363 ns | tt at 1.5 V, 70 C | column 15 extracted |
| wordline_precharge_gap (project) | at least 0 ns | 0.764 ns | ff_hot | column 15 extracted |
| wordline_precharge_gap_1v5 (project) | at least 0 ns | 1.612 ns | tt at 1.5 V, 70 C | column 15 extracted |
| wordline_before_wden (project) | at least 0 ns | 0.321 ns | ff_hot | column 15 extracted |
| short_high_row_closed (project) | at most 90 mV | 0.0011 mV | ff_hot | column 15 extracted |
| replica_wordline_late (project) | at most 0 ns | -0.0216 ns | ff_hot | column 15 extracted |
| wlen_after_address (project) | at least 0 ns | 0.275 ns | ff_hot | column 15 extracted |
| latch_offset (project) | -10 to 10 mV | 3.08 mV | tt (-0.88 to 3.08 mV over the five corners) | column 15 extracted against the schematic amplifier |
| column_reads (holsram16_column) | 0 bits | 0 | every corner | column 15 extracted, alone |

The model bench's figures at each corner are given in the following table
(ns and %): the model's and the transistors' access time on the same
sequence, their difference, and the macro's setup and hold time.

<!-- model table: typed out by generators/gen_timing_docs.tcl from the sign-off run of commit 0f547a6 on 2026-12-27 -->

| corner | model | transistors | error % | setup | hold |
|---|---|---|---|---|---|
| tt | 2.3000 | 2.2223 | 5.579 | 0.900 | -0.251 |
| ss_cold | 3.5220 | 3.6031 | 2.251 | 1.406 | -0.379 |
| ff_hot | 1.6510 | 1.6668 | 0.947 | 0.668 | -0.180 |
| sf_hot | 2.6250 | 2.6793 | 2.027 | 1.055 | -0.262 |
| fs_cold | 2.7390 | 2.7616 | 0.818 | 0.984 | -0.273 |

<!-- end of model table -->

The five planted faults were caught in the same run: cell_sizing_slip by
read_snm (56.5 mV at ff_hot, 125 C), controller_act_rising (act_n taken on
the rising edge) by logic_bench (481 checks), sense_slip (the sense
amplifier's output inverter at L = 1.5 um) by model_read_access (5.129 ns
at ss_cold, against 3.522 ns without it), latch_asymmetric (the latch
drawn side by side with the cross-overs on different layers) by
latch_offset (-15.97 to -34.86 mV over the five corners), and
layout_bitlines_crossed by LVS of the drawn column.

The ngspice time of each bench in the same sign-off run, with seven runs
side by side on eight cores, is given in the following table, as
benches/bench_times.tcl printed it at the end of `make test` (the flow and
logic benches give their own wall time).

| bench | runs | sessions | minutes in all |
|---|---|---|---|
| column | 95 | 95 | 176.1 |
| pattern | 9 | 9 | 89.7 |
| access | 9 | 9 | 83.1 |
| model | 5 | 29 | 52.0 |
| snm | 310 | 620 | 16.3 |
| power | 1 | 1 | 3.9 |
| standby | 1 | 1 | 2.4 |
| flow | 1 | 1 | 1.9 |
| latch_offset | 5 | 5 | 1.2 |
| write | 10 | 10 | 0.1 |
| logic | 1 | 1 | 0.0 |
| total | | | 426.8 |

That CI run took 69 minutes of wall time on this machine (eight cores of
an AMD EPYC at 2.45 GHz, 24 GiB), and `make test` exited 0 with SIGNOFF
PASS on both configurations. The column bench is now the largest share:
its run reads the far cell with the replica-timed sae and again at a
100 mV split, 189 ns at a 20 ps step, about 110 s a run side by side. A
40 ps step moved the small-split landing past its 10 mV bound and was not
taken (doc/notes/step_settings.md). The model bench fell from 75.7 to
52.0 minutes and the pattern bench from 101.5 to 89.7 with the 100 MHz
clock. No run was made on two cores. The CI time is not within its
limits, 40 minutes on 8 cores, 100 on 2 and 240 ngspice minutes
(signoff/pending, ci_wall_time).

## 3 Blocks

Each block is one hand-written subcircuit in spice/, with the reason for
each size beside its device. The table below lists them.

| block | content |
|---|---|
| holsram16_half | inverter and access device; pull-down 0.84 um, pull-up and access 0.42 um, all 0.15 um long |
| holsram16_bitcell | two halves, cross-coupled |
| holsram16_precharge | two 1 um PMOS pull-ups and a 0.5 um equaliser |
| holsram16_writedrv | two series NMOS a line, 2 um each |
| holsram16_senseamp | local sae buffer (SAEN, ISO, FIRE: the 4 um PMOS isolation cut two gates before the tail fires), latch of 3.36/0.3 um NMOS and 1/0.15 um PMOS with a 4 um tail, dout latch whose set and reset are gated by FIRE |
| holsram16_predec | static 2-to-4 of NAND3 and inverters, enabled by wlen |
| holsram16_wldrv | NAND2 and an inverter of 1 um / 2 um into 32 access gates |
| holsram16_colsch, holsram16_column | 16 cells, precharge, write driver and sense amplifier; holsram16_column is column 15, drawn, and its schematic wraps holsram16_colsch for LVS |
| holsram16_seq | the dummy decode path (a copy of the address buffer and of a predecoder gate, taking act, clk and not-sae), the replica wordline's predecoder gate and driver, wden, and the precharge interlock |
| holsram16_replica | the 17th column: four cells that always read 0 on the replica wordline, twelve on VSS, a row load on the replica wordline, its precharge, the trip gate (an inverter and a NAND with not-wr) and the sae driver |
| holsram16_core | the sequencing block, the replica, kit address and data buffers, decoder, 16 columns and the wire loads of the fifteen schematic columns and of their amplifiers, taken from the drawn one |
| holsram16_ctrl | rtl/holsram16_ctrl.sv through the stock OpenROAD flow (flow/) to 77 sky130_fd_sc_hd cells with devices: flip-flops with enable multiplexers, the falling-edge flip-flop of act and its gate, two hold delay cells on rst_n, and no clock tree |

## 4 Drawn column

Column 15 is drawn by layout/holsram16_column.tcl and
layout/holsram16_periph.tcl, short Magic scripts on the kit's device
generators (`make layout` writes build/layout/holsram16_column.gds). Its
floorplan is given in layout/FLOORPLAN.md, and its layout is shown below
(doc/column_layout.png, made by doc/plot_layout.py, the first step of
`make plots`, from the GDS of commit 0f547a6; precharge on the left,
sense amplifier and its local sae buffer on the right).

![drawn column](doc/column_layout.png)

The column is 6.30 um wide and 68.035 um tall (428.62 um2 by signoff's
holsram16_column.area_um2; `signoff run signoff/holsram16_column.toml`,
SIGNOFF PASS on commit f08fc06). A cell is 6.30 um by 1.30 um (8.19 um2). Odd
rows are mirrored, so two neighbouring rows share their VSS and VDD
contacts on one edge and their BL and BLB contacts on the other.
Wordlines run in metal1 across the column, with poly only inside a cell.
BL and BLB are mirror images on metal2 with equal neighbours down to the
sense amplifier, whose latch is drawn as dummy, A, B, dummy with A and B
mirror images about one shared tail strip, SA and SAB on metal2 at equal
distances from the centre and both cross-overs on metal1
(doc/notes/latch_offset.md), and whose local sae buffer sits in a band of
five device columns above it. The replica column is not drawn yet
(signoff/pending, replica_layout). Tap rows at both ends of the array and in each periphery
block keep every device within about 11 um of a tap.

## 5 Sign-off and commands

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It judges every row of the specification from the
project's own benches. Its last line gives the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items in signoff/pending, which `make test` prints.

The main job, the checkerboard and its inverse written and read at the
typical corner with the controller in d_cosim, is run by

    make pattern

and the tests (unit tests, then `signoff run` on every configuration in
signoff/, then the bench times and the open items) by

    make test

Both first run `make setup`, which installs Tcl where it is missing and
stops on a missing machine tool (signoff, ngspice, Icarus, Yosys, OpenROAD
and its flow scripts, Magic), and then build what they need from source
(the controller through the stock OpenROAD flow, its netlist as kit
cells, the Icarus image for d_cosim, the drawn column's GDS). `.ci/run` installs the system packages that they call
and runs `make test`.

signoff/holsram16.toml judges every row of the specification, and
signoff/holsram16_column.toml judges the drawn column alone (DRC, LVS,
extraction, its column row and the layout fault). Further targets run
outside CI: `make crossings` runs the block benches at the crossings of the
ranges (doc/crossings.rst), `make senseamp` runs the sense amplifier alone
at 100 mV splits with mismatch, `make sense-min-split` finds the smallest
split that the far cell reads right (doc/notes/sense_min_split.md), `make
replica-1v5` runs the replica-timed split with mismatch at the 1.5 V
points (doc/notes/replica_split.md), `make model-table` makes the model's whole
timing table, `make model-offgrid` compares the model with the macro off
the grid (doc/notes/model_offgrid.md), and `make plots` redraws the
datasheet's plots from the GDS and a finished sign-off run (matplotlib
from PyPI, in a local virtual environment).

## 6 Layout of the repository

The sources are organised as in the following table.

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a block; holsram16_core.sp is typed out by generators/gen_core.tcl |
| layout/ | Magic scripts of the drawn column and its floorplan |
| rtl/ | the access controller and the d_cosim pattern driver |
| model/ | real-number model of the macro (controller RTL and core model) and its timing table |
| flow/, mk/ | stock OpenROAD flow settings, constraints and script of the controller, its make rules |
| tcl/ | the product's own Tcl: the margin extractor (snm.tcl) and the timing-table reader (timing_table.tcl) |
| benches/ | ngspice decks of the benches and their drivers (snm, logic, model in benches/model/, crossing summary, bench times); the Icarus logic bench and reset test |
| generators/ | scripts that type out the core netlist, the stimulus and start-state decks, the controller's SPICE netlist, the model's timing table and the documents' timing tables; each output says that it is generated |
| signoff/ | sign-off configurations of the macro and the drawn column, the copy of the locked limits, open items |
| tests/ | unit tests of the margin extractor, the pattern driver, the model check and the macro model, their inputs, planted faults |
| doc/ | review table, crossing runs, design notes, layout picture and its script |

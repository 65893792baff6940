.. ==========================================================================
.. datasheet.rst: holsram16 datasheet
.. ==========================================================================

=====================
holsram16 datasheet
=====================

1 Description
=============

holsram16 is a 256-bit (16 words by 16 bits) synchronous 6T SRAM macro on
SKY130 (sky130A, nfet_01v8 and pfet_01v8 under logic rules). It serves as
the scratch register file of an accelerator and reads in 5 ns from -40 to
125 C and from 1.62 to 1.98 V. One word is one row, so every access reads
or writes all 16 cells of the selected wordline and no cell is
half-selected.

The cell is a ratioed 6T cell whose pull-down is twice the access width
and whose pull-up equals it. Each bitline pair has a PMOS precharge and
equaliser, an NMOS write driver gated by write enable, and an untrimmed
current-latch sense amplifier with PMOS bitline isolation. Each amplifier
has a local sae buffer with two phases: ISO cuts the isolation, and FIRE,
two gates later, starts the latch's NMOS tail, so the latch never pulls on
the bitlines. Its two nodes set and reset a NAND2 latch through gates that
FIRE enables, so dout holds the last read while the latch nodes are
precharged and through any write. The row decoder is two static 2-to-4
predecoders, enabled by wlen, feeding 16 NAND2 and inverter wordline
drivers. The access controller is SystemVerilog on sky130_fd_sc_hd, taken
through the stock OpenROAD flow.

The read is self-timed. A 17th column at the far end of the rows, the
replica, has four cells that always read 0 on a replica wordline, driven
and loaded as a row. Its bitline falls about four times as fast as a read
bitline; a trip gate on it fires sae, and sae ends the row. wlen comes
through a dummy decode path, a copy of the address flip-flop, its buffer
and a predecoder gate, so it follows the slowest address line at every
corner. Precharge is held off by an interlock until the clock, the
replica wordline and wden are all low.

The macro holds no feedback amplifier and no self-biased block, so no
stability or start-up figure applies. The sense amplifier's latch is
judged by the read rows over corners and mismatch, and power-up by the
controller's reset test.

The blocks are connected as shown below.

::

   clk rst_n ce we addr[3:0] din[15:0]
     |    |   |  |     |         |
   +-v----v---v--v-----v---------v-------------------------------+
   | holsram16_ctrl: flip-flops on clk with an enable; act from   |
   | the rising edge's flip-flop to the falling edge's; wr        |
   +--+------+---------+--------------+-----------------+--------+
      |     act        wr          a_q[3:0]          d_q[15:0]   ready
      |      |          |             |                 |
   +--v------v----------v---+   kit buffers             |
   | holsram16_seq: dummy   |         |                 |
   | decode path -> wlen,   |  +------v-------------+    |
   | replica wordline,      |  | 2 x holsram16_predec|   |
   | wden, precharge        |  | 16 x holsram16_wldrv|   |
   | interlock              |  +------+-------------+    |
   +--+-----+------+--------+         | wl[15:0]         |
    pre_b  rwl   wden  ^ sae          |                  |
      |     |      |   |   +----------v------------------v------+
      |     |      |   |   | 16 columns: holsram16_precharge,   |
      +-----|------+---|-->| 16 cells, holsram16_writedrv,      |
      |     v          |   | holsram16_senseamp (local buffer)  |
      |  +-------------+-+ +------------------+-----------------+
      +->| holsram16_     |--- sae ----------->|  dout[15:0]
         | replica: 17th  |
         | column, trip   |
         +----------------+

2 Pins
======

The pins are listed in the following table. Inputs and outputs swing
between VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Dir
     - Function
   * - clk
     - in
     - Clock, 100 MHz. One rising edge starts one access, so words are
       read or written at 100 MHz. Its high and low phases must each be
       at least the minimum of section 4.
   * - rst_n
     - in
     - Asynchronous reset, active low. Every control goes to its idle
       level. Release it after a falling edge of clk (section 4); ready
       rises at the next rising edge.
   * - ce
     - in
     - Chip enable, sampled at every rising edge while ready is high:
       high starts an access at that edge.
   * - we
     - in
     - Write enable, captured with the address: 1 writes, 0 reads.
   * - addr[3:0]
     - in
     - Word address, captured at the start of the access.
   * - din[15:0]
     - in
     - Write data, captured at the start of a write.
   * - dout[15:0]
     - out
     - Read data. It changes only at the sense enable of a read, within
       the read's high phase, and holds through writes and idle cycles.
   * - ready
     - out
     - High whenever a rising edge may start an access: from the first
       rising edge after reset on.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V.

3 Operation
===========

An access starts at a rising clk edge E0 at which ready and ce are both
high. Address, data and we are captured at E0 in flip-flops with an
enable. The controller raises act at E0 and lowers it at the next falling
edge, from a flip-flop on each edge, and holds wr high through a write's
cycle. The core times the rest, as the table below gives.

.. list-table::
   :header-rows: 1

   * - Event
     - Read
     - Write
   * - E0, rising edge
     - precharge off (clk in the interlock); act high
     - precharge off; act and wr high
   * - act through the dummy decode path
     - wlen high: the row and the replica wordline rise
     - wlen high: the row and the replica wordline rise, then wden
   * - replica bitline at its trip point
     - sae high: the amplifiers' local buffers cut the isolation and
       fire the latches, dout loads; sae lowers wlen, the row closes
     - none: wr holds the trip gate off
   * - falling edge
     - none (the row has closed at sae)
     - act low: wlen low, the row and the replica wordline close, then
       wden falls
   * - clk, replica wordline and wden all low
     - precharge on: the bitlines and the replica bitline are restored,
       sae falls, the isolation reconnects the latch nodes
     - precharge on
   * - next rising edge
     - next access
     - next access

Precharge and wordline never overlap: precharge waits for the replica
wordline, which closes with the row, and for wden. A read whose high
phase ends before its replica trips closes its row on the falling edge,
through act, and leaves no row open into the next access; its own dout is
then not valid. The sense amplifier's latch meets the bitlines again only
under precharge. With the clock stopped low and no access, the macro is
in standby: precharge on, wordlines, sae and wden low. A word never
written since power-up reads as an unknown value.

4 Timing
========

The timing table below is typed out by generators/gen_timing_docs.tcl:
its read access from a sign-off run of signoff/holsram16.toml, and its
setup, hold and minimum high and low phases of clk from the committed
model table at each corner's point, as the model reads them (the run and
the table are named in the table's first line and in the table's own
header). All figures are on transistors: the cells, decoder, precharge,
replica and fifteen columns from their schematics with wire loads taken
from the drawn column, column 15 from its extracted layout, and the
controller as the flow's routed netlist of kit cells. The read access
time runs from clk 50 % at the rising edge to the last dout bit's 50 %
crossing, reading the complement of the previous read (access bench).
Setup and hold are the least times that addr, din, we and ce must be
stable before and after clk 50 % (the model bench's capture deck). The
minimum high phase is the longer of clk to sae in a read and clk to the
written cell's flip in a write; the minimum low phase is the falling
edge to the bitlines and the replica bitline back at 90 % of VDD and sae
below 10 %. The timing at each corner is given in the following table
(ns).

.. timing table: typed out by generators/gen_timing_docs.tcl from the sign-off run of commit 0f547a6 on 2026-12-27

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access
     - Setup
     - Hold
     - Minimum high phase
     - Minimum low phase
   * - tt
     - 2.248
     - 0.900
     - -0.251
     - 1.648
     - 2.833
   * - ss_cold
     - 3.648
     - 1.406
     - -0.379
     - 2.560
     - 4.526
   * - ff_hot
     - 1.687
     - 0.668
     - -0.180
     - 1.179
     - 2.011
   * - sf_hot
     - 2.709
     - 1.055
     - -0.262
     - 1.857
     - 3.361
   * - fs_cold
     - 2.796
     - 0.984
     - -0.273
     - 1.965
     - 3.052

.. end of timing table

The setup, hold and minimum phases above come from the committed model
table, which the model bench made at commit d8b935f, before the dummy
decode gate took clk and before the amplifier's ISO and FIRE pull-ups
went to 0.20 um (signoff/pending, model_table_stale); its low phase at
ss_cold, 4.526 ns, is that of a write's row closed by act alone. The
access bench measures the present design directly, as given below.

The read access must stay within 5 ns; at ss_cold, the slowest corner, it
takes 3.648 ns in a `signoff sim` of the access bench at commit f08fc06
(clk to wordline 15 at 50 % 1.919 ns, wordline to sae 0.590 ns, the rest
sae to dout), against 4.389 ns for the four-phase macro. The clock may
run at 100 MHz with a 50 % duty at every corner: the same run gives a
minimum high phase of 2.643 ns and a minimum low phase of 3.562 ns at
ss_cold (1.597 and 2.132 ns at tt). A read whose high phase is shorter
than its clk to sae returns no valid dout but closes its row on the
falling edge (access bench, short_high_row_closed). dout changes only at
a read's sae and holds through the next write (dout_hold and
access_hold, 0 errors).

rst_n is asynchronous when asserted. Release it after a falling edge of
clk, at most 0.75 ns after it; ready rises at the next rising edge, and
ce is taken from the edge after that.

5 Margins
=========

The cell's margins are swept at DC on the schematic at the five corners,
each at -40 and 125 C, with 30 mismatch samples for the read SNM at each
point. The figures are given in the following table, each the worst
over all points.

.. list-table::
   :header-rows: 1

   * - Margin
     - Worst
     - Where
     - Limit
   * - Read SNM (Seevinck, rotated axes)
     - 302.45 mV
     - sf, 1.62 V, 125 C
     - at least 110 mV
   * - Read SNM, mean less 3 sigma of 30 samples
     - 227.13 mV
     - sf, 1.62 V, 125 C
     - at least 30 mV (60 mV stretch)
   * - Hold SNM
     - 582.07 mV
     - lowest of the ten points
     - recorded
   * - Write margin
     - 382.66 mV
     - fs, 1.62 V, 125 C
     - at least 200 mV
   * - Gap between the butterfly and the series-source SNM
     - 0.5 mV
     - ss_cold, -40 C
     - at most 10 mV

The read timing margin is the window from the wordline's 50 % to sae's
50 % less the development time from the wordline's 50 % to a 100 mV
bitline split, on the reads of row 15 at column 15 (the far cell, drawn
and extracted), with sae from the replica. In `signoff sim` runs of the
access bench at commit f08fc06 it is 0.265 ns at tt (window 0.351,
development 0.086) and 0.401 ns at ss_cold (window 0.589, development
0.189); the row's wordline falls 1.083 and 1.965 ns before precharge
comes on, and 0.420 and 0.688 ns before wden falls in a write. The
sign-off run's worst figures at every corner are in README section 2.

The replica fires sae well after the far cell's bitline has parted: the
split at sae is 813 mV at tt and 1032 mV at ss_cold in the access bench,
since the far cell's bitline falls about 2 V/ns at ss_cold while the trip
gate and sae driver take about 0.18 ns (doc/notes/replica_split.md). The
sense amplifier itself is proved at 100 mV: the column bench's small-split
reads fire sae through the trip gate when the far cell's split reaches
100 mV, and read right in every mismatch sample at ss_cold, fs_cold and
sf_hot (row sense_100mv); reads stay right down to a 1.6 mV split at the
nominal sample on the schematic column (doc/notes/sense_min_split.md).
Its latch offset, the extracted flip point less the schematic's, is 3.52
mV at tt and 0.88 to 3.52 mV over the five corners
(doc/notes/latch_offset.md); the latch pair's 3-sigma offset from
mismatch is about 25 mV (3.36/0.3 um NMOS).

6 Standby current and power
===========================

Standby current is taken at ff, 1.98 V, 125 C with the clock stopped low
and no access, and power at tt, 1.8 V, 27 C with reads and writes
alternating at 100 MHz on one 100 MHz clock, every data bit moving. Both
come from a transient with the controller and the core on separate
supplies, as given in the following table (`signoff sim` of the standby
and power benches at commit f08fc06).

.. list-table::
   :header-rows: 1

   * - Figure
     - Controller
     - Core
     - Total
     - Limit
   * - Standby current (ff, 1.98 V, 125 C)
     - 0.82 uA
     - 18.28 uA
     - 19.10 uA
     - at most 30 uA
   * - Power (tt, 1.8 V, 27 C)
     - 0.189 mW
     - 0.795 mW
     - 0.984 mW
     - at most 1 mW

Power is met with 1.6 % to spare. The controller's share fell from 0.458
mW on the four-phase macro, whose clock ran at 400 MHz, to 0.189 mW. The
core's rose from 0.511 mW: each amplifier's local sae buffer and the wire
loads of the drawn amplifier on the fifteen schematic columns (design
review M9), the replica column, and precharge, which now turns off and on
every cycle. The bitlines of a read still swing far, since the replica
fires sae well after the split has formed and the row closes through the
dummy decode gate and the decoder. The core's pfets that are off in
standby have L = 0.20 um: the decoder's, the amplifier's ISO and FIRE
pull-ups and the replica's sae pull-up (doc/notes/standby_amplifier_leakage.md).

7 Area
======

The drawn column (precharge, 16 cells, write driver and sense amplifier
with its local sae buffer, with its tap rows) is 6.30 um wide and 68.035
um tall, 428.62 um2 by signoff's holsram16_column.area_um2
(layout/holsram16_column.tcl; `signoff run signoff/holsram16_column.toml`,
SIGNOFF PASS on commit f08fc06). A cell is 6.30 um by 1.30 um (8.19 um2). The rest
of the macro is not drawn, so its area is an estimate, built up in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um2)
     - Basis
   * - 16 columns
     - 6857.9
     - 16 times the drawn column
   * - Replica column
     - 428.6
     - taken as one drawn column; not drawn
   * - Row decoder, drivers and the sequencing block's decoder copies
     - 390
     - 16 drivers, each the 1.30 um row pitch by an assumed 6 um, and four
       predecoders (two of them the sequencing block's copies) taken as
       60 um2 each and its three drivers as the row drivers; not drawn
   * - Controller
     - 1643
     - 1149.85 um2 of placed cells (the flow's final report) at 70 %
       utilisation
   * - Core kit cells
     - 331
     - 44 kit cells (address and data buffers, data complement inverters,
       and the sequencing block's buffers, OR3 and O21A), 231.5 um2 by the
       kit's Liberty at 70 % utilisation
   * - Macro
     - about 9650
     - sum, before routing between the blocks

8 Sizing changes
================

Each sizing change made since the first cut is listed in the following
table with its reason. The design notes named in the last column hold
the runs behind each change.

.. list-table::
   :header-rows: 1
   :widths: 26 48 26

   * - Change
     - Reason
     - Note
   * - Cell kept at its first-cut sizes (pull-down 0.84 um, pull-up and
       access 0.42 um, all 0.15 um long)
     - Every DC margin clears its row at all ten points (five corners at
       -40 and 125 C) by a wide margin; a longer device would add area
       and, in the access device, cut the read current.
     - cell_margins.md
   * - Every pfet of the row decoder that is off in standby at
       L = 0.20 um instead of 0.15 um, same width
     - At ff, 1.98 V, 125 C the 0.15 um pfet leaks 206 nA a micron, and
       the decoder drew 9.15 uA; at 0.20 um it draws 27.6 nA.
     - ctrl_decoder_leakage.md
   * - Four-phase macro, gone with the one-edge controller: capture clock
       gate dlclkp_1 replaced by dlclkp_4; wlen and wden launched behind a
       second clock gate whose enable is tied high
     - At ss_cold the address reached the predecoders about 0.3 ns after
       wlen, so the previous row's wordline opened with the new one.
     - access_ss_cold_overlap.md
   * - Four-phase macro, gone with the dummy decode path: delay chain of
       wlen and wden, one clkdlybuf4s50_1 and one dlymetal6s2s_1 instead of
       dlygate4sd3_1 cells
     - dlygate4sd3_1 holds a 0.42 / 0.5 um hvt pfet whose ss model bin
       fails ngspice's parameter check and conducts six times too much,
       so the chain was twice too fast at ss.
     - delay_cell_model_check.md, core_wlen_delay.md
   * - Four-phase macro, gone with the clock gate: controller inputs, one
       clkdlybuf4s50_1 hold cell and a buf_2 port buffer on each
     - The capture flip-flops take their clock through the clock gate, so
       an input moving 50 ps after clk reached them first (40 wrong bits
       at ff_hot).
     - flow_input_hold.md, flow_port_buffers.md
   * - Sense amplifier: a local sae buffer (SAEN, ISO = not SAEN on the
       isolation, FIRE = SAE and ISO on the tail and the set and reset
       gating), isolation 4 um, latch NMOS 3.36/0.3 um, dout latch
       pull-ups 0.84 um
     - With one slow sae on both the isolation and the tail, the tail ran
       while the isolation still conducted, and 4 of 8 reads at a 182 mV
       split came out wrong at ss_cold (design review M1). ISO now cuts
       the isolation two gates before FIRE; the pair's 3-sigma offset is
       about 25 mV against 50 mV; the wider isolation lets the latch nodes
       follow a bitline falling 3 V/ns; the pull-ups brought sae to DOUT
       from 1.12 to 0.94 ns at ss_cold.
     - sense_amp_small_split.md
   * - ISO and FIRE pull-ups and the replica's sae pull-up at L = 0.20 um
     - Off in standby; at 0.15 um they took the standby current to 37.6 uA
       against 30 uA.
     - standby_amplifier_leakage.md
   * - Replica: four always-0 cells, an inverter with a 1.68 um pull-up on
       a 0.42 um pull-down as the trip gate, then a NAND with not-wr and a
       12.6 / 6.3 um sae driver
     - Four cells halve the replica's spread against one; eight moved sae
       only 50 ps earlier. A NOR2 trip gate reached 50 % only with the
       replica bitline 12 mV from VSS at ss, -40 C.
     - replica_split.md
   * - Replica wordline's row load as access gates with no current path
     - Loaded as cells with bitlines at VDD, it drew 16 read currents for
       as long as the replica wordline was high: a write took 25 pJ.
     - replica_row_load.md
   * - Dummy predecoder gate takes act, clk and not-sae
     - With act alone a write's row closed too late for the low phase at
       ss, 1.5 V, 0 C (minimum low phase 12.1 ns, 4.34 ns with clk).
     - write_row_close.md
   * - No clock tree on clk: the flow's buffers are taken out after the
       tree step
     - The tree of three clkbuf_16 took the power to 1.280 mW and added
       0.32 ns to the read at ss_cold; built of clkbuf_2 it still drew
       0.06 mW. clk drives nine sinks.
     - flow_clock_tree.md, flow_clock_power.md
   * - rst_n released after the falling clk edge
     - The kit's dfrtp_1 needs its reset released 0.91 to 1.01 ns after
       its clock edge at ss, which a release from a rising-edge flip-flop
       cannot meet for both register groups.
     - flow_reset_release.md

9 Model
=======

model/holsram16.sv is a real-number SystemVerilog model of the macro for
the chip's simulations. It holds the controller's RTL and a core model
(model/holsram16_core.sv) that stores the words and adds the transistors'
timing to the controller's edges. Its pins are those of section 2, with
the supply and the temperature as the real inputs vdd (V) and temp (C).
The parameter PROCESS selects one of tt, ss, ff, sf and fs, and TABLE (or
the plusarg +holsram16_table=PATH) names the timing table. It compiles in
Icarus with the kit's functional models::

   iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 model/*.sv rtl/holsram16_ctrl.sv \
       $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
       $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v BENCH.sv

The table holds, for each process, the figures below at 1.62 and 1.98 V
by -40 and 125 C, and the model interpolates linearly in supply and
temperature between them.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Field
     - Meaning
   * - clk_wl
     - clk 50 % at the rising edge to wordline 15's 50 % rise
   * - wl_sae
     - wordline 15's 50 % to sae's 50 % rise, through the replica
   * - sae_dout
     - sae 50 % to the last dout bit's 50 % crossing
   * - high_min, low_min
     - the least high and low phases of clk (section 4)
   * - setup, hold
     - least time that addr, din, we and ce must be stable before and
       after clk 50 % at the rising edge

The model's read access is clk_wl plus wl_sae plus sae_dout after the
rising edge. A read returns X, and a write leaves its word X, when the
high phase is under high_min or the low phase before the edge is under
low_min, or when the access is cut by a reset. An input that moves inside
its setup or hold window makes what it feeds X. A supply or temperature
outside the table, or a word never written, reads X.

The committed table is generated by generators/model_table.tcl from the
model bench's rows in one run, and its header names that run (or says
plainly that it holds estimates). The model bench makes its own table at
each corner from its block benches, runs the model and the whole macro on
transistors on one short sequence, and compares their access times.

10 Plots
========

The plots below are made by `make plots` with committed scripts
(doc/plot_butterfly.py, doc/plot_read.py, doc/plot_layout.py) from the
sign-off run named in section 4 and the GDS of the same commit.

The read butterfly of the cell at its worst read SNM point (schematic):

.. image:: read_butterfly.png

A read of row 15 at ss_cold (clk, wordline 15, sae, BL and BLB of column
15, and dout0) from the access bench, with column 15 extracted:

.. image:: read_waveform.png

The drawn column, precharge on the left and sense amplifier on the right:

.. image:: column_layout.png

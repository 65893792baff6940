.. ==========================================================================
.. design_review.rst: review findings of holsram16 and their cover
.. ==========================================================================

=====================
holsram16 review table
=====================

The architecture was reviewed before design work, and the plan was read a
second time against the specification. Each finding below was worked through
on the plan as a concrete failing case. The table gives the case, its
severity, the fix that the design carries, and the test or run that covers it.

1 First review
==============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Back-to-back reads of opposite data with the sense enable falling at
       E0: the latch node left at 0 V shares its charge with the floating
       bitline and splits it the wrong way, and dout drops at every E0.
     - high
     - sae falls at E3 together with pre_b, so the latch nodes precharge
       with the bitlines. dout is held by a set-reset latch on the latch
       nodes, whose delay is in the access budget.
     - column bench (reads of 1 after 0 and 0 after 1, read_errors,
       bl_split_mv), access bench (each read the complement of the one
       before), read_mismatch row.
   * - DR2
     - A DC sweep from a symmetric start lands at Q = QB, so the write
       margin is found one step from VDD, or the noise-source sweep finds
       no flip or only one lobe.
     - high
     - Every sweep starts from the state that it opposes and checks
       abs(Q - QB) > 0.8 VDD at its first point. A sweep that never flips
       is an error.
     - margin extractor tests (unbalanced cell at both polarities, refused
       unset start), write bench.
   * - DR3
     - The controller at 400 MHz draws about 0.5 mW alone, and a d_cosim
       controller draws nothing, so the power bench would read low.
     - high
     - Capture flip-flops behind one kit clock gate that opens at E0. The
       power and standby benches run the controller as kit cells on
       transistors and print its supply apart.
     - power bench at tt, standby bench at ff_hot.
   * - DR4
     - The access budget left out the sense-enable flip-flop's
       clock-to-output, clock insertion and the sae driver, and the kit is
       slowest cold at 1.6 V.
     - medium-high
     - Corner ss_cold added. The controller runs on transistors in the
       access bench. The path after E1 is the critical path.
     - access bench at every corner, ss_cold among them.
   * - DR5
     - Writing row 12 after row 4: address and wlen change on the same
       edge, and the old row's wordline opens briefly while the write
       drivers pull the bitlines.
     - medium
     - Both predecoders are gated by wlen. wlen and wden leave the
       controller from flip-flops behind a clock gate of their own, as
       address and data leave it behind the capture gate, and pass three
       delay cells in the core, so they reach the predecoders and write
       drivers after the address and its complement at every corner.
     - access bench writes 4 then 12, 0 then 15, 15 then 0, reads every row
       back and prints wl_glitch_mv, at every corner. With one clock gate
       and two delay cells the read of row 12 after row 4 failed at
       ss_cold (two wordlines high, 1541 mV).
   * - DR6
     - CPU time of the whole-macro transients, with faults on the pattern.
     - medium
     - Faults go on short benches only. Transient decks use KLU with a
       10 Gohm shunt on every node, a 20 ps step limit and a 20 ps print
       step, and the pattern deck restores trtol to 7. The output load is
       a flip-flop's D-pin capacitance, because the flip-flop itself made
       20 ps steps fail at -40 C (see the
       design notes on KLU iterations, the pattern bench's CPU time and
       the cold run time).
     - a whole sign-off run in a clean clone, with each bench's CPU time in
       the README.
   * - DR7
     - One temperature per skewed corner can miss the worst cell margin.
     - medium
     - sf_hot and fs_cold corners. The cell rows run every corner at both
       ends of the temperature range.
     - snm and write benches at ten points.

2 Second review
===============

The second reading of the plan found the cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2.1
     - A write after a read changes dout: with sae low the isolation is on,
       the latch node follows the bitline that the write driver pulls low,
       and the set-reset latch takes it as a new value.
     - high
     - The set and reset inputs of the dout latch are gated by sae, so
       dout changes only while sae is high.
     - column bench (hold_errors after a write of the complement) and
       access bench (hold_errors), each a row of the project's
       configuration.
   * - R2.2
     - The checkerboard depends only on row parity, so a decoder that
       aliases addresses of equal parity still returns all 512 bits.
     - high
     - The pattern bench runs a march over the checkerboard: write it to
       all 16 addresses, then read each address and write its inverse in
       ascending order, then read the inverse. Two addresses that open one
       row hold the inverse written through the first before the second is
       read, so a read fails. It is still 64 accesses and 512 bits, and
       each read of the middle phase is followed by a write of its
       complement (R2.1).
     - pattern bench at every corner (function_tt, function).

3 Found during design
=====================

The cases in the following table were found while the cell was sized (D1,
kept with the review because it changes the reasons of the corner set)
and in a check of the model (D2).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - In this kit's corner files sf makes the NMOS stronger and the PMOS
       weaker (about +8 % and -11 % saturation current against tt at
       125 C), and fs the opposite. Read SNM is therefore worst at sf and
       write margin at fs, and the slow-NMOS skewed corner that the read
       mismatch row means is fs_cold, which that row does not run.
     - medium
     - The cell rows already run every corner at both temperatures. The
       project adds the read mismatch run at fs_cold as a row of its own.
     - snm and write benches at ten points; read_mismatch_fs (column bench,
       30 samples at fs_cold).
   * - D2
     - Model under UNIT_DELAY=#1: a read with a 0.5 ns high phase returned
       the stored word, since ACT rose after the falling edge.
     - low
     - A falling edge before ACT's rise is compared with high_min too.
     - tests/test_macro_model.tcl, unit_* cases.

4 Review of the first landing
=============================

The first landing (commit e1e93c3) was read and partly re-run by a review
that had no part in the design. Its findings on the delay cells, the read
timing, the input hold and the simulation cost are given in the following
table. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The core's wlen and wden chains used dlygate4sd3_1, whose 0.42 / 0.5
       um hvt pfet fails ngspice's model parameter check at ss (Dsub and
       Pclm negative). Sign-off runs with the check off, and that bin then
       conducts 58.7 uA against 9.7 uA for W = 0.45 um at ss, -40 C, so
       both chains were more than twice too fast at ss, and the DR5 margin
       and the wordline-to-sae window rested on that error.
     - high
     - One clkdlybuf4s50_1 and one dlymetal6s2s_1 a chain, whose devices
       pass the check at every process. The kit cells of the wordline,
       sae and address paths are simulated from their extracted layout
       (junction areas and wiring), which shortens the window by 0.42 ns
       at ss_cold.
     - tests/test_model_check.tcl (every device size of the netlists and
       the kit cells that they use, at the five processes, without
       ng_nomodcheck) in `make test`; rows read_margin,
       wordline_precharge_gap and wlen_after_address at every corner, the
       first two also at the 1.5 V points.
   * - L2
     - The bitlines were fully discharged at sae at every corner, so
       bitline_split and read_mismatch would pass with an access device of
       twice the length or a sense amplifier of ten times the offset.
     - medium
     - The column bench takes the core's read timing (the controller's
       clock gate and flip-flops, the delay cells, decoder and wordline
       drivers, the sae buffer, and the other columns' gates and wire)
       and prints the time to a 100 mV split and the split 0.3 ns after
       the wordline. The access bench prints the window, the development
       time and their difference on row 15 of the drawn column.
     - column bench (t_develop_ns, split_300ps_mv beside read_errors in
       the mismatch samples); access bench (read_margin_ns, a row at every
       corner and the 1.5 V points).
   * - L3
     - Every input of the access bench changed 5 ns after E0. The capture
       flip-flops take their clock through the kit clock gate, 0.12 to
       0.23 ns behind clk, while a source flip-flop on the same edge moves
       the address 0.14 to 0.28 ns after it. With address and data moving
       50 to 200 ps after E0 the access bench at ff_hot captured 40 wrong
       bits and read 37 wrong (Yosys netlist of the controller).
     - medium
     - The controller goes through the stock OpenROAD flow with its inputs
       constrained to move no earlier than 0.05 ns after clk; hold repair
       puts one clkdlybuf4s50_1 on each input, so the capture moves behind
       a delay that tracks the clock gate. The benches run the flow's
       routed netlist. The access bench now moves every input 50 to 200 ps
       after E0 at every corner.
     - rows input_capture (access bench, every corner) and input_hold
       (the model bench's capture bench: the macro's hold time, at most
       0.05 ns); the model returns X for an input that moves inside its
       hold window; the datasheet's timing table.
   * - L4
     - The sign-off run took 63 minutes, half of it from the 20 ps step
       limit of the whole-core decks.
     - medium
     - Step settings chosen against a 10 ps reference at tt and ss_cold,
       keeping every printed figure: 100 ps for pattern and standby,
       50 ps for power, 20 ps for access and column.
     - doc/notes/step_settings.md; the bench times and CI wall time in
       the README.

The crossing runs of the corners (doc/crossings.rst) found no block that
stopped working and no missed row, so they changed nothing in the design.
They showed one figure that signoff could not judge: method gaps under
0.3 mV, which it takes for a figure printed without its unit's prefix; the
snm bench now declares method_gap_mv as printed in mV.

5 Review of the second and third landings
=========================================

The landings up to commit 7ae8691 were read and partly re-run by a review
that had no part in the design: the column bench with sae moved early, a
DC-held latch deck on the extracted and schematic column, the access and
pattern decks with ngspice's statistics, held-out cases of the model, the
flow, and `.ci/run` on two cores. Its findings are given in the following
table. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Column bench at ss_cold with sae 0.85 ns earlier (182 mV at sae):
       4 of 8 reads wrong on the drawn column. The slow global sae edge
       turned the tail on while the isolation still conducted, so both
       latch nodes fell with the bitlines, and every read rested on a
       full bitline swing.
     - high
     - A local sae buffer in each amplifier: ISO cuts a 4 um isolation
       two gates before FIRE starts the tail; latch NMOS 3.36/0.3 um
       (8.5 mV sigma, 25 mV at 3 sigma). Its power is paid for by the
       self-timed read, which ends the bitline swing at sae and runs the
       controller on one 100 MHz clock (doc/notes/sense_amp_small_split.md).
     - Column bench's small-split read after its present reads, sae fired
       by the real trip gate and sae driver when the far cell's split
       reaches 100 mV, within 10 mV at the nominal sample; row sense_100mv
       (small_split_errors 0 in 30 samples at ss_cold, fs_cold, sf_hot);
       `make senseamp` (the amplifier alone, 10 samples a corner) and
       `make sense-min-split`.
   * - M2
     - The drawn latch flipped only beyond -38 mV with BL and BLB held
       apart at tt, where the schematic flips at 0 mV: SA coupled 0.36 fF
       to TAIL against 0.73 fF for SAB, and the two cross-overs ran on
       different metals.
     - medium
     - Latch drawn mirrored: dummy, A, B, dummy with A and B mirror images
       about one shared tail strip, SA and SAB on metal2 at equal
       distances from the centre, both cross-overs on metal1
       (doc/notes/latch_offset.md).
     - latch_offset bench (DC-held, extraction against schematic,
       offset_mv; 1.03 mV at tt, 0.88 at ss_cold, -4.39 at ff_hot) and
       its row at every corner, within 10 mV; planted fault
       latch_asymmetric (the side-by-side order and mixed metals put
       back, -34.1 mV at tt) caught by that row.
   * - M3
     - The read window is a race between two unrelated delay chains, and
       cell current sets 0.15 ns of the access at ss_cold.
     - medium
     - Replica-bitline sense enable and a wordline path that tracks the
       address: the self-timed read of section 6.
     - Section 6 (S1 to S5).
   * - M4
     - The model's input window ended at E0 + hold, before E0 where the
       hold time is negative: a change 0.1 ns before E0 gave the new word
       with no X.
     - medium
     - The window ends at E0 + max(hold, 0).
     - tests/test_macro_model.tcl: a table with hold -0.08 ns and a din
       change 0.05 ns before E0 (X), and 0.03 ns after it (the old word);
       the first case fails on the former model.
   * - M5
     - No clock uncertainty and no output constraints in the controller's
       SDC; 0.1 ns of uncertainty made setup fail by 0.018 ns.
     - medium
     - The one-edge controller's SDC: clock uncertainty 0.1 ns for setup
       (50 ps of clock jitter and 50 ps of skew in the accelerator's
       tree) and 0.05 ns for hold (skew); output delays on act, wr, a_q,
       d_q and ready; act's falling-edge path checked against the falling
       edge (doc/notes/flow_output_budget.md, flow_act_half_cycle.md).
     - flow bench: flow_setup_slack, flow_hold_slack and flow_violations
       rows with these constraints.
   * - M6
     - The README's and datasheet's tt setup, hold and minimum period did
       not follow from the committed timing table.
     - low
     - The tables are typed out by generators/gen_timing_docs.tcl from a sign-off
       run and the committed table.
     - The tables of README section 2 and datasheet section 4 name the run
       that the generator read; unit tests of the timing-table reader.
   * - M7
     - `make pattern` exited 0 on a clean clone while its tt run was
       stopped by the kernel: the pipe into tee dropped the status.
     - low
     - `make pattern` runs tt at 1.8 V and 27 C alone, keeps signoff's
       status through tee (bash, pipefail) and fails unless exactly one
       run reads back 512 bits.
     - A clean clone with an unknown subcircuit put into the deck: make
       stopped with an error; as committed: bits_ok=512 (run of 579bafe,
       doc/notes/step_settings.md).
   * - M8
     - The model was compared with the macro on grid points at four of
       the five corners only.
     - low
     - `make model-offgrid` runs the model bench at ss, 1.8 V, 27 C.
     - doc/notes/model_offgrid.md: model 3.9560 ns against the macro's
       3.8626 ns, 2.434 % (run of 579bafe).
   * - M9
     - The schematic columns carried no wire load inside the sense
       amplifier or on dout: dout15 (drawn) settled 0.26 ns after dout0
       at ss_cold.
     - low
     - The drawn amplifier's extracted wire loads (node capacitance of
       every net inside it, and dout) on the fifteen schematic columns,
       typed out by generators/gen_core.tcl, which fails on a net that the
       amplifier's schematic lacks.
     - access and power benches at every corner (the power row includes
       them).
   * - M10
     - In a write, wden fell 0.5 ns before the wordline, which left the
       row open on undriven bitlines.
     - low
     - wden = (wlen or the replica wordline) and wr: it falls only after
       the replica wordline, which closes with the row; precharge waits
       for wden in turn.
     - access bench, row wordline_before_wden (t_wl_wden_ns at least 0)
       at every corner.
   * - M11
     - CI took 56 and 61 minutes on 8 cores, and on 2 cores `.ci/run`
       failed after 121 minutes (the flow bench timed out beside the
       model bench's block decks).
     - high
     - The model bench runs its block decks at the corner's own grid point
       where it sits on one (-63 % at ss_cold) and as many at a time as
       nproc and memory allow; the whole table comes from `make
       model-table`. The pattern's clock into the bridge is a digital
       source, with trap integration (-35 to -37 %). Trap at 40 ps on the
       access deck missed the 10 ps reference by up to 10.7 ps and was not
       taken. Bench limits from loaded run times; start states checked by
       name and level in the pattern, power, standby and model macro
       decks, saved nodes by name in every whole-core deck (the access
       deck's start state at ss_cold stays open in signoff/pending).
     - README section 2: the wall time of `.ci/run` and the ngspice
       minutes of each bench; signoff/pending row ci_wall_time while any
       of 40 minutes on 8 cores, 100 on 2 and 240 ngspice minutes is
       missed.

6 Review of the self-timed plan
===============================

The plan for the self-timed read on one 100 MHz clock (the architecture's
section "Next: self-timed read on one 100 MHz clock") was reviewed before
it was built. Its findings, and what the built macro does about each, are
given in the following table. The figures come from `signoff sim` runs
of commit f08fc06 (access and power at tt and ss_cold, one run each),
whose read access at ss_cold (3.648 ns) and power (0.9837 mW) the `.ci/run` of
commit 0f547a6 gave again, and from that CI run where it is named.
No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Precharge and a write's row end both taken from the falling edge:
       the row closes through wlen, decoder and driver while pre_b
       arrives sooner, so precharge meets an open row; a read whose
       replica trips late never fires sae and leaves its row open.
     - high
     - Precharge is on only when clk, the replica wordline and wden are
       all low (an OR3 in holsram16_seq, not a delay); wden falls only
       after the replica wordline. The dummy predecoder gate takes act,
       clk and not-sae, so a read's row ends at sae or the falling edge,
       whichever is first, and a write's at the falling edge
       (doc/notes/write_row_close.md: with act alone the written line was
       still at 0.66 V at the next edge at ss, 1.5 V, 0 C). The datasheet
       gives the minimum high and low phases, and the model returns X
       below them.
     - Rows wordline_precharge_gap (1.083 ns at tt, 1.965 ns at ss_cold)
       and wordline_precharge_gap_1v5, wordline_before_wden (0.420 and
       0.688 ns), and short_high_row_closed: access 11 of the access bench
       has a 1.5 ns high phase, shorter than clk to sae (2.643 ns at
       ss_cold), and the highest wordline at the next edge is 0.0003 mV
       there, with access 12 read right. t_high_min_ns and t_low_min_ns
       (2.643 and 3.562 ns at ss_cold) are printed at every corner.
   * - S2
     - A replica tuned so that the slowest of 30 samples gets 100 mV
       covers about 2 sigma; read_mismatch ran a deck whose sae did not
       come from the replica.
     - high
     - The column deck carries the replica column, its trip gate and the
       sae driver under the far cell's mismatch seed; bitline_split and
       read_mismatch judge the replica-timed read.
     - Row replica_split: mean less 3 sigma of split_at_sae_mv over 30
       samples at least 100 mV at ss_cold, fs_cold and sf_hot (339.76 mV
       at fs_cold, the worst, in the `.ci/run` of 0f547a6 on the extracted
       column); read_mismatch, read_mismatch_fs and sense_100mv (0 errors)
       on the same samples.
   * - S3
     - A replica wordline loaded by a few cells rises before wordline 15
       at column 15; a schematic replica's bitline measures the wire
       estimate, not the layout.
     - medium
     - The replica wordline is driven by a predecoder gate and a wordline
       driver as every row is, its predecoder line loaded with four
       driver inputs, and it carries a row load of 16 columns of access
       gates (drawing no current, doc/notes/replica_row_load.md) and a
       row's wire. The replica is not drawn yet.
     - Row replica_wordline_late: the replica wordline's 50 % lead on
       wordline 15 is at most 0 (-0.028 ns at tt, -0.042 ns at ss_cold);
       signoff/pending replica_layout until the replica is drawn and
       extracted with the macro.
   * - S4
     - Budgets too low: sae to dout, clock insertion and the dummy gate
       left out; the read's swing stops only after sae returns through
       wlen and the decoder, and the replica swings fully.
     - medium
     - Budgets rebuilt in the plan; the figures as built are recorded.
     - Read access 3.648 ns at ss_cold (plan about 3.3), power 0.984 mW at
       tt (controller 0.189, core 0.795; plan about 0.75): rows
       read_access and power, README section 2 and the datasheet.
   * - S5
     - 30 mismatch samples at the four 1.5 V points would add about 120
       column runs to CI.
     - medium
     - `make replica-1v5` runs them outside CI.
     - The target's results in doc/notes/replica_split.md.

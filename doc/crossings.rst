.. ==========================================================================
.. crossings.rst: block benches at the crossings of the ranges
.. ==========================================================================

=====================
holsram16 crossings
=====================

The corners of the sign-off table pair the slow process with low supply and
cold, and the fast process with high supply and hot. Before the corners
were counted as closed, each block's shortest bench was run once at the
crossings that the specified ranges (-40 to 125 C, 1.62 to 1.98 V) also
allow, and with the estimated wire loads against the transistors. The runs
are not part of CI. `make crossings` makes them, and benches/crossings.tcl
prints their figures (build/crossings/summary.txt).

1 Points and benches
====================

The crossing points are listed in the following table. The wire factor
scales every estimated wire load of the core and of the column bench (the
wordlines, SAE, pre_b, wden and the bitlines of the fifteen schematic
columns). The drawn column keeps its extracted capacitance at every point.
signoff's cap corner selects only the kit's capacitor models, which the
macro does not use, so the wire factor stands in for it.

.. list-table::
   :header-rows: 1

   * - Point
     - Process
     - Supply
     - Temperature
     - Wire factor
     - Benches
   * - ss_1v98_m40
     - ss
     - 1.98 V
     - -40 C
     - 1
     - snm, write, column, access
   * - ss_1v62_125
     - ss
     - 1.62 V
     - 125 C
     - 1
     - snm, write, column, access
   * - ff_1v62_125
     - ff
     - 1.62 V
     - 125 C
     - 1
     - snm, write, column, access
   * - ff_wire_high
     - ff
     - 1.98 V
     - 125 C
     - 1.2
     - column, access
   * - ss_wire_low
     - ss
     - 1.62 V
     - -40 C
     - 0.8
     - column, access

The snm and write benches cover the cell, the column bench the periphery
and the column's read timing, and the access bench the controller, the
decoder, the DR5 race between address and wordline enable, and the core.

2 Results
=========

The figures below come from one `make crossings` run on commit f8afbfa
(2026-12-26), with column 15 drawn and extracted and the kit cells of the
wordline and sae paths extracted. Two access runs (ss_1v98_m40 and
ss_1v62_125) were stopped by the kernel for want of memory while other
runs shared the machine, and were run again alone with the same make
targets. Every bench read every word back and held dout through the
writes (read_errors and hold_errors 0 in every run), and every row of the
sign-off table that these benches print was met. At ss_1v98_m40 and
ss_1v62_125 signoff left snm_methods_agree unjudged, taking method gaps of
0.28 and 0.24 mV for a figure printed without its unit's prefix; the snm
bench now lists method_gap_mv as printed in mV (as_printed).

The cell margins at the crossings are given in the following table (mV).

.. list-table::
   :header-rows: 1

   * - Point
     - Read SNM
     - Hold SNM
     - Method gap
     - Write margin
   * - ss_1v98_m40
     - 499.2
     - 786.5
     - 0.28
     - 686.6
   * - ss_1v62_125
     - 396.7
     - 645.7
     - 0.24
     - 461.6
   * - ff_1v62_125
     - 338.9
     - 606.4
     - 0.36
     - 571.7

The read path at the crossings is given in the following table (ns and mV,
access bench, reads of row 15 at column 15).

.. list-table::
   :header-rows: 1

   * - Point
     - t_access
     - t_window
     - t_develop
     - read_margin
     - t_wl_pre
     - t_wlen_lead
     - wl_glitch
   * - ss_1v98_m40
     - 3.627
     - 1.666
     - 0.056
     - 1.611
     - 1.490
     - 0.405
     - 14.1
   * - ss_1v62_125
     - 4.127
     - 1.130
     - 0.122
     - 1.010
     - 0.943
     - 0.708
     - 15.8
   * - ff_1v62_125
     - 3.567
     - 1.574
     - 0.056
     - 1.519
     - 1.475
     - 0.508
     - 17.4
   * - ff_wire_high
     - 3.324
     - 1.855
     - 0.018
     - 1.837
     - 1.731
     - 0.361
     - 19.6
   * - ss_wire_low
     - 4.369
     - 1.002
     - 0.137
     - 0.866
     - 0.814
     - 0.761
     - 10.6

The column bench at the same points gave split_300ps_mv of 1211.6
(ss_1v98_m40), 416.0 (ss_1v62_125), 891.2 (ff_1v62_125), 1435.8
(ff_wire_high) and 479.1 mV (ss_wire_low), and its wordline-to-sae window
lay within 25 ps of the access bench's at every point.

The wire points also ran the access bench at the 1.5 V points of the
stretch row, because its margin rows carry them. The smallest margins came
at ss, 1.5 V, 0 C with the wire factor 0.8: read_margin_ns 0.420,
t_wl_pre_ns 0.394 and t_access_ns 4.849.

3 Outcome
=========

No block stopped working and no row was missed at a crossing, so no design
change and no new row came from these runs. The slowest read was 4.37 ns
(ss, 1.62 V, -40 C, wire factor 0.8), against 5 ns.

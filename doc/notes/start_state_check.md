# Start states and probes on missing nodes

## Failure

A start state or a probe that names a node missing from the netlist did
not stop a run. ngspice only warns of a nodeset or an initial condition on
a missing node ("Nodeset on non-existent node"), drops a missing node from
`save` without a word, and a conductance of benches/core_initial.sp on a
misspelled node makes a new node of its own: the run goes on, with the
cell unheld, and prints its figures. The extracted column's node names
come from LVS matching them to the schematic, so a change of its ports
can rename every one of them at once (kit notes, ngspice).

What already failed: a `meas` or `let` on a missing vector prints
"Error: no such vector" or "Error: RHS ... invalid", which signoff takes
as a failed run (checked with `signoff sim` on a throwaway deck: "ngspice:
Error: no such vector as v(missing_meas)").

## Fix

- benches/core_initial.sp (tcl/gen_initial.tcl) also saves Q and QB of
  each of the 272 cells and dout latches, and the generated
  benches/core_initial_check.sp, included in the .control block of the
  access, pattern, power, standby and model macro decks right after the
  transient, counts those with Q below a tenth of QB at the first time
  point. A held latch counts; a latch left unheld by a misspelled node
  sits between its states or at 1 in the operating point, and a
  misspelled QB is no vector, so its line is not evaluated. A count short
  of 272 prints "Error: start state held in N of 272 ..." and ends
  ngspice with `quit 1`.
- Each of those decks and the model column deck (whose nodesets and
  initial conditions name 68 internal nodes, now also saved) checks after
  its transient that every node it saves or sets is a vector, with
  `let found = length(v($node))`, and ends with "Error: DECK: no node N in
  the netlist" and `quit 1` otherwise.
- The pattern deck runs its transient from .control for this (its
  analysis had been a dot card, which batch mode runs after the .control
  block).

The 544 saved vectors cost 26 to 61 MB a run (6,000 to 14,000 time
points), against 2 to 3 GB.

## Shown

With the standby deck and benches/core_initial.sp in a throwaway copy of
the project, one node misspelled (the runs are in step_settings.md,
section "Start-state check"):

| deck | change in the copy | result |
|---|---|---|
| standby, tt | `Bstart_c3_r5` on xcore.xcol3.xr5.qq in place of xcore.xcol3.xr5.q | "ngspice: Error: start state held in 271 of 272 cells and dout latches: a node is missing or unheld"; standby_current not measured |
| standby, tt | `save` and the check name xcore.wl01 in place of xcore.wl10 (a node that nothing else reads) | "ngspice: Error: standby: no node xcore.wl01 in the netlist"; standby_current not measured |
| pattern (tt, ss_cold, ss_cold at 1.5 V, 0 C), power (tt), model macro (the five corners and ss at 1.8 V, 27 C), access copies at trap (tt, ss_cold at 1.5 V, 0 C) | none | "start state held in 272 of 272 cells and dout latches", figures as before (step_settings.md) |
| access copy at trap, ss_cold | none | "Error: start state held in 0 of 272": the operating point there is mid-rail (access_ss_cold_start_state.md) |

Both runs were `signoff sim signoff/holsram16.toml standby --corner tt
--at vdd=1.8 --at temp=27 --samples 0` on the copy. The power deck as
committed gave power_mw 0.968784 at tt (0.96866 in the bypass comparison
of step_settings.md), in 237 s of ngspice time.

The model column deck sets several nodes on each .nodeset and .ic line.
With column 15's net xcol_xr3_qb renamed in its extracted netlist (as a
change of the column's ports would rename it), ngspice itself stopped the
run: "Nodeset on non-existent node - xdut.xcol_xr3_qb", then ".nodeset
syntax error" and "incomplete or empty netlist", exit 1. With one node a
line it only warns (kit notes), which the deck's own check then catches.
The names in the check are written beside the nodesets and must be kept
equal to them; core_initial.sp and its check come from one list.

The access deck no longer includes the check: its operating point at
ss_cold holds no cell, and the option that fixed that (gminsteps=0) left
its 1.5 V points in ngspice's transient operating point past the bench's
limit (access_ss_cold_start_state.md). It still checks its saved nodes
by name, and its start-state file is the one that the other four decks
check.

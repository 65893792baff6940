# CI runs with the model bench: memory, a missing folder, bench times

Three CI runs were made on clean clones while the model bench and the
flow landed.

- ee51ebf: `make test` stopped at once. The flow rule wrote its log to
  build/flow.log before anything had made build/. Fix: the rule makes
  build/ first (2900be5).
- 2900be5: the kernel stopped the power run and the model bench's whole-
  macro runs at tt, ss_cold and one more corner for want of memory, so
  model_access, input_hold and model_read_access had no value and the
  sense fault could not be judged. With the controller from the flow, a
  whole-core deck holds up to 3.1 GB, and the job count allowed eight of
  them, while the model bench ran its macro deck beside two block decks.
  Fix: the model bench runs two block decks at a time and then the macro
  deck alone, and the Makefile divides the available memory by 3.3 GB
  (seven jobs on 24 GB). The next run had no such stop.
- 7a6ed8c: both configurations passed (SIGNOFF PASS), and then
  tcl/bench_times.tcl stopped `make test` with "no simulator time in
  flow": it read wall time only from the logic bench's log. Fix: it also
  reads the flow script's flow_wall_time_s (51c9433 and after), checked on
  that run's folder. That run took 55 minutes of wall time, against the
  project's 40, and the CI time is not yet within it.
- 274fed1 (whole-core decks held by conductances in place of nodesets,
  device bypass, three model block decks at a time), on another machine
  (eight cores of an AMD EPYC at 2.45 GHz): SIGNOFF PASS on both
  configurations, `make test` passed, 56 minutes of wall time (46.3 of
  sign-off rows, 6.9 of planted faults). Single runs here took longer than
  the costs recorded before (the access deck of 84928bd took 1014 s at tt
  beside three other runs; step_settings.md records 338 s for the access
  deck of its day at tt), so the two CI times do not compare directly. The
  CI time is still over the 40 minutes.
- d75135e (documentation only after 274fed1): SIGNOFF PASS on both
  configurations, `make test` passed, every row's figure as on 274fed1,
  61 minutes of wall time (50.2 of sign-off rows, 8.4 of planted faults).

## Failures met in cutting the CI time

- A 2-core CI run (`taskset -c 6,7 bash .ci/run`, 7ae8691) failed after
  121 minutes: the flow bench stopped at its 2-minute limit while the
  model bench ran three block decks on the same two cores. Fix: the model
  bench runs as many block decks at a time as nproc and the memory allow
  (at most three), and each bench's `minutes` is three times its longest
  run measured on a loaded machine (the flow's 10; the basis of each
  stands beside it in signoff/holsram16.toml).
- nproc inside a bench returned 1 on eight cores: signoff sets
  OMP_NUM_THREADS=1 for ngspice, and GNU nproc returns that. Fix: the
  model bench asks nproc with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset.
- tcl/bench_times.tcl stopped at the first bench with no simulator time,
  so a failed or missing run hid the rest of the table. Fix: it prints
  every bench, lists the runs that left no record, and then exits 1. On
  a folder holding a failed standby run (which quit before its
  statistics), an empty access run, and finished pattern, model and flow
  runs, it printed all five rows and exited 1.
- `make pattern` piped signoff into tee, which dropped its status, and it
  also ran the 1.5 V points. Fix: bash with pipefail, the main point alone
  (`--corner tt --at vdd=1.8 --at temp=27`), and a check that the one run
  printed bits_ok=512. On a clean clone of 579bafe (`git clone -b wip-ci`),
  with an unknown subcircuit added to benches/pattern.sp in that clone
  only, `make pattern` stopped at the signoff line (make: Error 1, after
  107 s with the builds); as committed it passed with "tt temp=27.0
  vdd=1.8: bits_ok=512" in 494 s (487 s of ngspice time).

## Estimate after the model-bench and pattern cuts (579bafe and after)

Not a CI run: the ngspice time of each bench is its measured cost a run
(step_settings.md, loaded machine) times the runs that the sign-off run
of d75135e made, and the wall time scales that run's ratio of ngspice
time to wall time (385 to 421 ngspice minutes in 46 to 50 minutes of
sign-off rows on eight cores, about 8.4).

| bench | runs | before (min) | a run after | after (min) |
|---|---|---|---|---|
| model | 5 | 118.9 | tt 18.4 (all four points); ss_cold 6.9, ff, sf and fs alike (own point) | about 46 |
| pattern | 9 | 115.9 | 7.0 to 8.3 (-35 to -37 %) | about 70 |
| access | 9 | 73.3 | unchanged | 73.3 |
| column | 95 | 54.4 | unchanged | 54.4 |
| snm | 310 | 13.6 | unchanged | 13.6 |
| power, standby, flow, logic, write | 14 | 9.4 | unchanged | 9.4 |
| total | | 385.4 | | about 267 |

The planted sense fault reruns the model bench at ss_cold, which is now
its own grid point: about 6 minutes of wall time in place of 11.

- Eight cores: about 267 / 8.4 = 32 minutes of sign-off rows, 4 to 5 of
  planted faults and 3 of builds and unit tests, so about 40 minutes: at
  the limit, not safely within it.
- Two cores (JOBS=2): about 267 / 2 = 134 minutes of sign-off rows, and
  about 145 in all: over the 100 minutes aimed at, and over CI's 120.
- 267 ngspice minutes is still 27 over the 240 allowed. Access (73),
  pattern (70), column (54) and model (46, of which 18 is tt) dominate.

Cuts to measure next, none of them taken: the access deck at trap with a
20 or 30 ps limit (40 ps missed by up to 10.7 ps; 20 ps held within
2.4 ps at tt in 460 s against 665 s for the reference, its cost against
gear at 20 ps not yet measured side by side), against the nine 10 ps
reference runs on record in step_settings.md; gear at 20 ps is itself 7
to 8 ps off that reference in the margins. The column deck (95 runs, 90 of them mismatch samples)
with trap at 20 ps against its 10 ps rows of step_settings.md. The model
bench at tt spends 640 of its 1103 s in the four capture decks. Two cores
within 100 minutes need about 190 ngspice minutes, so all three would be
needed and may not suffice.

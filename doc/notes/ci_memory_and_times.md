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

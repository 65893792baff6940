# Whole-core benches: nodesets that did not hold the start state

How the nodesets came to be is in core_start_state.md (a `.ic` on Q alone
had stopped the pattern run at 1.5 V, 0 C with "timestep too small").

## Failure

benches/core_initial.sp gave every cell and every dout latch of the core a
nodeset toward 0 (Q low, QB at the supply), and the access, pattern, power,
standby and model macro decks include it. The operating point of the access
deck was printed with `op` and `print all` at seven points, on the deck that
signoff wrote at tt with its header changed by hand for each point:

| point | direct Newton start | cells at 1 | dout at 1 |
|---|---|---|---|
| tt | failed, dynamic gmin stepping | 256 | 16 |
| ss_cold | failed, gmin stepping | 256 | 1 |
| ff_hot | failed, dynamic gmin stepping | 256 | 16 |
| sf_hot | converged | 0 | 0 |
| fs_cold | converged | 0 | 0 |
| tt, 1.5 V, 0 C | converged | 0 | 0 |
| ss, 1.5 V, 0 C | failed, gmin stepping | 256 | 15 |

Cause: ngspice applies a nodeset only in the first iterations of its direct
Newton start. When that start fails, gmin stepping begins again and the
nodesets no longer steer it, so the start state depended on the corner, and
the decks' "every cell and dout latch at 0" was wrong at four of the seven
points. Every row that the access and pattern benches read is written
first, and the model decks held the dout latches with `.ic`, so no row was
read from the wrong state; standby and power were measured in whichever
state the operating point gave.

The nodesets were also slow. ngspice applies each one by a scan of every
node of the matrix on each iteration of the direct start: about 0.76 s an
iteration on the whole core (13452 nodes, 544 nodesets). The access deck's
operating point took 150 s alone at tt (171 iterations, 100 of them the
failed direct start), 273 s with seven more runs beside it, and the direct
start that converged at fs_cold still took 72 iterations.

## Tried, not taken

- `.option noopiter` (no direct start): the same operating point to the
  last digit at tt, in 27 s; but at fs_cold every cell came up at 1, and at
  1.5 V, 0 C 33 cells did, where the direct start had held the nodesets.
- `.ic` in place of `.nodeset`: the state held, but the same scan runs on
  every operating-point iteration, 2.5 to 3 minutes a run.

## Fix

core_initial.sp (typed out by tcl/gen_initial.tcl) now puts a conductance
of 1 mS from each cell's Q and each dout latch's Q to ground, a B-source
whose current is v(Q) x 1 mS x max(0, 1 - time / 20 ps): it holds Q low for
the operating point and is gone 20 ps into the transient. Against it the
cell's 0.42 um pull-up can give about 0.15 mA, so Q stays below 0.15 V and
the state is the only one. The model macro deck's `.ic` on the dout latches
went with it.

Each whole-core deck was then run to 100 ps at every point that sign-off
runs it, from the decks that signoff wrote at tt with the header changed by
hand (ngspice alone, four to five runs at a time): all 256 cells at 0 with
QB high, and all sixteen dout at 0, everywhere.

| deck | points | operating point | wall time a run |
|---|---|---|---|
| access | tt, ss_cold, ff_hot, sf_hot; tt and ss at 1.5 V, 0 and 70 C | direct, or gmin stepping | 20 to 61 s |
| access | fs_cold | direct start, dynamic and true gmin stepping failed; source stepping | 259 s (ten runs beside it) |
| pattern | the five corners and the four 1.5 V points | direct, or gmin stepping | 11 to 14 s |
| power | tt | direct | 20 s |
| standby | ff_hot | direct | 19 s |
| model macro | the five corners | direct, or gmin stepping | 23 to 40 s |

The same holding with a 1 kohm switch in place of the B-source gave the
same states, and at fs_cold the access deck's operating point then came
only from ngspice's transient fallback; holding QB too, or raising itl1 to
400, did not make the direct start converge there.

## In the sign-off run

In the sign-off run on 274fed1 (`.ci/run`, clean clone) against the one on
7a6ed8c, both with every row passing: read access 3.5634, 4.3992, 3.3073,
3.8283 and 3.8263 ns at tt, ss_cold, ff_hot, sf_hot and fs_cold against
3.564, 4.399, 3.308, 3.829 and 3.827; read margin 0.839 and 0.385 ns
(ss_cold, and ss at 1.5 V, 0 C) as before; setup and hold unchanged at every
corner; smallest bitline split at sae 1586.6 mV against 1584.8; standby
14.15 uA against 14.12; power 0.969 mW against 0.970; and every read,
hold, capture and pattern count as before. The differences are those of
the device bypass that came in the same commit (doc/notes/step_settings.md).

# Model read with a high phase under 1 ns returned the stored word

Compiled as the datasheet's model section gives (`-DUNIT_DELAY=#1`), the
model read the stored word where the clock's high phase was under about
1 ns, although high_min is 1.1 to 2.6 ns across the table. At the five
sign-off points (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf
1.62 V 125 C, fs 1.62 V -40 C), with the committed table, a 0.5 ns high
phase and half of high_min gave the word in 9 of 10 reads (at ss half of
high_min is 1.28 ns and gave X); 0.9 of high_min gave X at every point.

## Cause

The core model compared the high phase with high_min at the falling edge,
and only for an access already open, which ACT's rise marks. Under the
unit delay the controller's kit flip-flops (act_rise and the address
bits) put act_p, and so ACT, 1 ns after the rising edge. A falling edge
before that was never compared. act_n then took act_p only at the next
falling edge, so ACT stayed high through the low phase and the read ran
to its full access time with the stored word. The unit test compiled the
kit without delay, where ACT rises at the edge, and the model bench has no
short high phase, so no case had both.

## Fix

When ACT rises after the falling edge of its own cycle, that high phase is
compared with high_min there: the access is bad, and a read's dout goes X
at once, as it does at a falling edge inside an open access. Without the
unit delay ACT rises at the edge, and the new comparison never applies.

## Runs (2026-12-27)

- tests/test_macro_model.tcl gained an image compiled with the unit delay
  (tt_unit) and ten cases on it. Before the fix a 0.5 ns and a 0.9 ns high
  phase read 3c5a; after it all 49 cases of the file pass.
- The five sign-off points above, committed table, tests/cases/
  macro_model_tb.sv compiled with the unit delay: after the fix a 0.5 ns
  high phase, half and 0.9 of high_min give X at every point (15 of 15),
  and 1.03 of high_min reads the word.
- The model bench's Icarus sequence (benches/model/model_tb.sv) at the
  same five points with the committed table prints the same
  model_access_ns and model_read_errors before and after the fix.
- The logic bench's sequence (benches/logic_tb.sv, no delay): 2732
  checks, 0 failures.
- `.ci/run` on a clean clone of b13a6f5 with an empty HOME: exit 0 in
  53 minutes; 92 unit tests passed; SIGNOFF PASS on holsram16 (36 of 36
  rows, 4 of 4 faults) and holsram16_column; model_access 5.579 % and
  model_read_access 3.522 ns, the figures of the run of 0f547a6.

## Not mended: the access after such a phase

Under the same compile, a high phase under 1 ns also leaves ACT high over
the next rising edge: act_n missed act_p at the short falling edge, so an
access that the controller takes at the next edge toggles act_p back and
never raises ACT. A probe outside the tests (tt, 1.8 V, 27 C, committed
table) wrote 1111 to word 3, read word 5 with a 0.5 ns high phase, wrote
2222 to word 3 at the next edge with a 5 ns high phase, and read word 3
later: dout 1111, the write dropped. The same probe without delay wrote
2222. What the transistors do after such a phase was not simulated here.
The model's comparisons do not see the dropped access, so it stays as an
open item (signoff/pending model_after_short_high).

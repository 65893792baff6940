# Kit unit delay in the logic bench

After the reset fix of ctrl_act_reset_pulse.md the logic bench still
failed two checks: a_q read 7 where reset had cleared it 0.8 ns before,
and word 3 kept its old value after a write cut 0.1 ns after its edge.

## Cause

The bench compiled the kit's models with UNIT_DELAY=#1, which delays kit
cells by 1 ns and RTL flip-flops not at all. The address flip-flops and
act_rise are kit cells in the new controller, so a_q and ACT moved 1 ns
after d_q and wr. A reset 0.1 ns after the edge came before ACT rose.

Without the unit delay every flip-flop moves in the edge's time step, and
the core model then took A, D and WR in the same step as ACT, before the
RTL flip-flops' nonblocking updates: every write was seen as a read of the
last word (172 failures). The pattern driver's test memory met the same
race and counted 256 bits of 512.

## Fix

The logic bench, the model test and the d_cosim image run the kit cells
without delay (UNIT_DELAY empty). The core model takes address, data and
direction 1 ps after ACT rises, as ACT leaves the controller after them
through its gate; the pattern driver's test memory does the same. The
reset test on the routed netlist keeps the unit delay. The bench then
passed: `signoff sim -j 1 --out /tmp/ctrl/logic signoff/holsram16.toml
logic` gave failures = 0 over 2732 checks and unknown_outputs = 0.

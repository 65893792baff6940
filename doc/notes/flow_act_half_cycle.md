# ACT's falling-edge path left unconstrained

ACT is launched by both clock edges: act_rise raises it on the rising edge
and the falling-edge flip-flop lowers it. The first constraints gave act
one maximum output delay against each edge and then a minimum output
delay of 0 on every output. In the first flow run the final SDC held no
maximum delay for the falling edge, and `report_checks -through` the
falling flip-flop's Q found the path to act unconstrained (6.19 ns after
the rising edge at ss).

## Cause

A set_output_delay without -add_delay replaces the delays already on the
port, so the minimum delays removed the falling edge's maximum. With one
delay against each edge, the two cross pairs (rising launch to falling
capture and the reverse) also asked for the impossible.

## Fix

The minimum delays come first and every later delay has -add_delay. Each
edge's path to act is held against the edge of its own kind, and the two
cross pairs are cut with set_false_path -rise_from/-fall_from the clock,
-through act, -fall_to/-rise_to the clock. The falling edge's path then
reported 6.31 ns against 6.50 ns at ss.

Run: `tclsh flow/run_flow.tcl /tmp/ctrl/flow1`, then OpenROAD's
report_checks on results/sky130hd/holsram16_ctrl/base/6_final.odb with the
slow and fast Liberty files.

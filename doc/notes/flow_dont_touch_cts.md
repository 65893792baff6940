# Kept flip-flops and the clock tree

act_rise and the four address flip-flops are marked dont_touch so that the
resizer keeps them the same cell. With the mark set before floorplan, the
clock tree step stopped: "[ERROR ODB-0370] Attempt to disconnect term CLK
of dont_touch instance address\[3\].flop".

## Cause

The tree builder rewires every sink's clock pin, and OpenDB refuses to
rewire a pin of a dont_touch instance.

## Fix

flow/pre_cts.tcl clears the mark before the tree, and flow/post_cts.tcl
sets it again after the tree has been taken back out and before timing
repair. The flow then ran to the end with the five cells unchanged.

Run: `tclsh flow/run_flow.tcl /tmp/ctrl/flow1`.

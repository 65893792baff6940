# Controller constraints: clock uncertainty and outputs

## Status

The constraints below were first held back with the four-phase
controller's power. The one-edge controller's SDC has a clock uncertainty
and output constraints of its own (flow_output_budget.md), with which the
flow bench's slack rows are met.


## Settings

Setup uncertainty is 0.1 ns (the accelerator's clock jitter, about 50 ps
at 400 MHz, and about 50 ps of skew in its tree, which this flow does not
build); hold uncertainty is 0.05 ns (the skew alone). sae and pre_b must
reach their pins 1.0 ns after clk (output delay 1.5 ns), the read path's
budget of 0.2 ns clock insertion and 0.75 ns clock-to-output. wlen and
wden leave through the enable clock gate on purpose and are given 1.4 ns.
ready must reach its pin 0.4 ns before the next edge.

## Runs

- Uncertainty and outputs at 1.0 ns for all four controls: setup slack
  -0.19 ns on wlen (enable gate 0.24 ns and dfrtp_1 0.85 ns at ss).
- wlen and wden at 1.25 ns, then 1.4 ns: setup slack 0.054 ns, hold
  slack 0.091 ns, no violations, on the controller before the write
  change (write_wordline_wden.md); after it, 0.058 and 0.079 ns.

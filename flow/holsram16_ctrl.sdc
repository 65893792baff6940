# ============================================================================
# holsram16_ctrl.sdc: constraints of the access controller
# ============================================================================
# Read by the flow at each stage and again after the clock tree
# (post_cts.tcl, with ::clock_tree_built set). Times in ns, loads in pF.

current_design holsram16_ctrl

# bench clock, 400 MHz
create_clock -name clk -period 2.5 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# clock uncertainty
# Setup 0.1 ns: the accelerator's clock jitter, about 50 ps at 400 MHz,
# and about 50 ps of skew in its tree between the flip-flops that drive
# the inputs and the macro's clk pin, which this flow does not build.
# Hold 0.05 ns: that skew alone, since jitter is shared by one edge.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation, 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# A flip-flop on the same clk edge drives each data and control input.
# Earliest change 0.05 ns after the clk pin, so hold repair has to delay
# each input past the capture clock, which lags clk through the clock
# gate. Latest 1.0 ns, 40 % of the period: the source's clock-to-output
# at ss (0.72 ns for dfxtp_1) and a short wire.
set inputs [get_ports {ce we addr[*] din[*]}]
set_input_delay -clock clk -min 0.05 $inputs
set_input_delay -clock clk -max 1.0 $inputs

# reset, released after the falling clk edge
# The kit's dfrtp_1 at ss needs the release 0.6 ns before and 0.9 ns after
# its clock edge, and the registers behind the capture gate get the edge
# 0.5 ns after those on clk, so a release on the rising edge can't meet
# both. Latest 0.75 ns: a flip-flop on the falling edge at ss.
set reset [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.05 $reset
set_input_delay -clock clk -clock_fall -max 0.75 $reset

# bench edges, 100 ps
set_input_transition 0.1 [all_inputs -no_clocks]

# outputs: pin capacitance of the core's kit buffers (tt Liberty)
set_load 0.0092 [get_ports {pre_b sae}]
set_load 0.0022 [get_ports {wlen wden}]
set_load 0.0018 [get_ports {a_q[*] d_q[*]}]
# ready: one kit flip-flop's input in the accelerator
set_load 0.0017 [get_ports ready]

# output timing
# The core's read path budgets 0.2 ns of clock insertion and 0.75 ns of
# flip-flop clock-to-output for sae at ss (0.95 ns to the pin), and pre_b
# shares that budget: each must be at its pin 1.0 ns after clk, 1.5 ns
# ahead of the next edge. wlen and wden leave later on purpose, through
# the enable clock gate, so that they follow the address, and the core
# delays them a further 1.3 ns at ss before the decoder. They are given
# 1.4 ns: arriving 0.4 ns later than the 1.0 ns at which the core's read
# margin (0.84 ns at ss_cold) was measured, they would still leave a
# positive margin. The core's kit buffers have no hold requirement.
set_output_delay -clock clk -max 1.5 [get_ports {pre_b sae}]
set_output_delay -clock clk -max 1.0 [get_ports {wlen wden}]
set_output_delay -clock clk -min 0.0 [get_ports {pre_b sae wlen wden}]
# ready: a kit flip-flop in the accelerator takes it on the next edge,
# and 0.4 ns are left for its setup and the wire
set_output_delay -clock clk -max 0.4 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

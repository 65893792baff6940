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

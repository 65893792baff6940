# ============================================================================
# holsram16_ctrl.sdc: constraints of the access controller
# ============================================================================
# Read by the flow at each stage and again after the clock tree
# (post_cts.tcl, with ::clock_tree_built set). Times in ns, loads in pF.

current_design holsram16_ctrl

# bench clock, 100 MHz, high phase first
create_clock -name clk -period 10.0 -waveform {0.0 5.0} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# clock uncertainty
# Setup 0.1 ns: about 50 ps of period jitter on the accelerator's clock and
# about 50 ps of skew between the tree leaf that clocks the source
# flip-flops and this clk pin (the accelerator's tree, which this flow does
# not build). Hold 0.05 ns: the skew alone, since one edge launches and
# captures. The controller's own clk net has no tree (post_cts.tcl), and
# its wire skew is counted by the propagated clock.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation, 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# A flip-flop on the same rising edge drives each data and control input.
# Earliest change 0.05 ns after the clk pin. Latest 1.0 ns: the source's
# clock-to-output at ss (0.72 ns for dfxtp_1) and a short wire.
set inputs [get_ports {ce we addr[*] din[*]}]
set_input_delay -clock clk -min 0.05 $inputs
set_input_delay -clock clk -max 1.0 $inputs

# reset, released after the falling clk edge
# A release far from the rising edge meets the recovery and removal checks
# of the rising-edge flip-flops with half a cycle either way. Latest
# 0.75 ns: a falling-edge flip-flop's clock-to-output at ss.
set reset [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.05 $reset
set_input_delay -clock clk -clock_fall -max 0.75 $reset

# bench edges, 100 ps, the clock too
set_input_transition 0.1 [all_inputs]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Each output must reach its pin a given time after the launching clk edge
# at the slow corner; set_output_delay states it as period less that time.
#   a_q, d_q, wr  1.0 ns  the reset flip-flop dfrtp_1, 0.85 ns at ss with
#                         its wire, and the uncertainty
#   act           1.6 ns  behind the address by the XNOR and the reset
#                         gate (0.5 ns at ss): the dummy decode path starts
#                         after the slowest address line
#   ready         5.0 ns  reaches the accelerator by the falling edge, the
#                         half cycle that its logic gets to raise ce
# act is launched by both edges: act_rise's toggle on the rising edge
# raises it and act_n on the falling edge lowers it. Each edge's path
# is held to 1.6 ns against the edge of its own kind, and the two cross
# pairs, which are no path of the design, are cut. The falling edge's
# path is the half-cycle path that ends a write's row: it lands by 6.6 ns,
# 3.4 ns before the next access, in which the core's minimum low phase
# closes the row and precharges the bitlines.
# The minimum delays come first: a set_output_delay without -add_delay
# replaces every delay already on the port.
set period 10.0
set outputs [get_ports {act wr a_q[*] d_q[*] ready}]

# The core takes nothing at a clock edge, so no output has a hold time.
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports act]

set_output_delay -clock clk -max [expr {$period - 1.0}] -add_delay [get_ports {wr a_q[*] d_q[*]}]
set_output_delay -clock clk -max [expr {$period - 1.6}] -add_delay [get_ports act]
set_output_delay -clock clk -clock_fall -max [expr {$period - 1.6}] -add_delay [get_ports act]
set_output_delay -clock clk -max [expr {$period - 5.0}] -add_delay [get_ports ready]
set_false_path -rise_from [get_clocks clk] -through [get_ports act] -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through [get_ports act] -rise_to [get_clocks clk]

# rst_n into ACT's gate: a reset asserts at any time and its release finds
# both ACT flip-flops at 0, so the path carries no timed edge
set_false_path -from [get_ports rst_n] -to [get_ports act]

# loads: the input of the core's buf_2 on each line (tt Liberty); the wire
# to the core is the core's own load
set_load 0.0017 [get_ports {act wr a_q[*] d_q[*]}]
# ready: one kit flip-flop's input in the accelerator
set_load 0.0017 [get_ports ready]

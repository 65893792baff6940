# Output times of the one-edge controller at ss

The first constraints asked a_q, d_q and wr to reach their pins 0.9 ns
after the rising edge and act 1.2 ns after either edge. The flow ended
with setup slack -0.090 ns, every output failing at ss_n40C_1v60.

## Cause

Every flip-flop is the kit's dfrtp_1 (an asynchronous reset is needed so
that no output is unknown after reset), which takes 0.85 ns at ss with its
loads, where the access budget's 0.72 ns is dfxtp_1's. dfrtp_2 and
dfrtp_4 are slower at these loads (0.92 and 1.12 ns). ACT adds its gate,
0.35 ns for the XOR and 0.51 ns with the reset gate of
ctrl_act_reset_pulse.md.

## Fix

a_q, d_q and wr are held to 1.0 ns and act to 1.6 ns. The flow gives
setup slack 0.041 ns (a_q[3] at 0.86 ns), hold slack 0.161 ns and no
violation. Against the budget of the architecture, the address reaches
the predecoders about 0.13 ns later and ACT about 0.5 ns behind it, so
the wordline at ss_cold comes about 0.6 ns after the budget's 1.9 ns. The
access transistor benches have to show the figure.

Runs: `tclsh flow/run_flow.tcl /tmp/ctrl/flow1` (-0.090 ns; -0.019 ns
with act at 1.4 ns through the XOR; -0.069 ns with act at 1.6 ns through
an XOR and an AND) and
`signoff sim -j 1 --out /tmp/ctrl/flow signoff/holsram16.toml flow`.

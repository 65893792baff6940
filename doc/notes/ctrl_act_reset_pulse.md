# ACT pulse at reset

The first run of the logic bench on the one-edge controller failed five
checks after its reset cuts. After a write of word 5 cut 6.0 ns after its
rising edge, in the low phase, dout changed to beef, the word just written,
where no read had taken place.

## Cause

ACT was act_p ^ act_n. After an odd number of accesses both flip-flops
hold 1, and a reset clears them through two different cells: act_p is the
kit's dfrtp_1, act_n a falling-edge flip-flop. In the bench the kit cell
carried the kit's unit delay of 1 ns and act_n none, so ACT went high for
1 ns after rst_n fell and the core model ran a read of the last address.
In the circuit the pulse is the difference of the two cells' reset delays,
short but not zero, and it enters the dummy decode path.

## Fix

rst_n holds ACT low itself: ACT = nor(xnor(act_p, act_n), not rst_n). The
gate adds 0.16 ns at ss_n40C_1v60 to ACT (act_rise 0.89 ns, XNOR 0.35 ns,
NOR 0.16 ns: 1.40 ns at the pin), where an XOR into an AND, as synthesis
first gave it, added 0.35 ns (1.57 ns). The XNOR, the inverter and the NOR
are placed as kit cells so that synthesis keeps that form. The path from
rst_n to act is cut in the SDC, since the release finds both flip-flops
at 0.

Runs: the logic bench compiled by hand, `iverilog -g2012 -DFUNCTIONAL
-DUNIT_DELAY=#1 -s logic_tb -o logic.vvp benches/logic_tb.sv model/*.sv
rtl/holsram16_ctrl.sv` with the kit's primitives.v and sky130_fd_sc_hd.v,
then `vvp -n logic.vvp`; the flow by `tclsh flow/run_flow.tcl
/tmp/ctrl/flow1` (XOR and AND) and `/tmp/ctrl/flow2` (XNOR and NOR).

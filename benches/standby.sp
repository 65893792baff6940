holsram16 standby: clock stopped, wordlines low, precharge on
* ============================================================================
* standby.sp: supply current with the clock stopped
* ============================================================================
.include ../spice/holsram16_core.sp
.include ../build/spice/holsram16_ctrl_gates.sp
.include standby_stimulus.sp

.param vdd   = 1.8
.csparam half = {vdd/2}
.csparam supply = {vdd}

* supplies: controller and core apart
Vddc  vddc VSS {vdd}
Vddm  vddm VSS {vdd}
Vss   VSS  0   0

* bench clock: 100 MHz, in the stimulus. Reset is released after the
* falling edge at 5 ns; the controller is ready from the rising edge at
* 10 ns, and the first access starts at 20 ns.
Vrst   rst_s VSS PWL(0 0 5.75n 0 5.85n {vdd})
Rrst   rst_s rst_n 100

Xctrl clk rst_n ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ ready vddc VSS holsram16_ctrl_gates

Xcore clk act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddm VSS holsram16_core

* output loads: a kit flip-flop's input and 10 fF on every bit
.include dout_load.sp

* start state: every cell and dout latch at 0
.include core_initial.sp

* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
.option klu bypass=1
.control
save v(clk) i(vddc) i(vddm) v(xcore.pre_b_i) v(xcore.wl5) v(xcore.wl10)
tran 100p 109.01n 0 100p

* start state in every cell and dout latch
.include core_initial_check.sp

* every node that the deck saves must be a vector: ngspice drops a missing
* one from save without a word
foreach node clk xcore.pre_b_i xcore.wl5 xcore.wl10
  let found = 0
  let found = length(v($node))
  if found eq 0
    echo "Error: standby: no node $node in the netlist"
    quit 1
  end
end

* the last access ends at 60 ns; the clock rises once more at 60 ns and
* stops low at 65 ns
meas tran ctrl_amps avg i(vddc) from=89n to=109n
meas tran core_amps avg i(vddm) from=89n to=109n
meas tran wordline_high max v(xcore.wl5) from=89n to=109n
meas tran precharge_gate max v(xcore.pre_b_i) from=89n to=109n
let i_ctrl_ua = -ctrl_amps*1e6
let i_core_ua = -core_amps*1e6
let i_standby_ua = i_ctrl_ua + i_core_ua
print i_standby_ua i_ctrl_ua i_core_ua wordline_high precharge_gate

* run statistics for the bench time table
rusage all
.endc
.end

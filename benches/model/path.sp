holsram16 model bench: clk to the row-15 wordline and to sae
* ============================================================================
* path.sp: controller, sequencing, replica and decoder, loads as in the core
* ============================================================================
* The core's timing path without its columns: the controller from the
* flow, holsram16_seq, the replica and the decoder, each column's load as
* devices and wire. It gives clk to the wordline, the wordline to sae, and
* the parts of the minimum phases that the columns do not set.
.include header.spice
.include cells.spice
.include ../../build/spice/holsram16_ctrl_gates.sp
.include ../../spice/holsram16_seq.sp
.include ../../spice/holsram16_replica.sp
.include ../../spice/holsram16_predec.sp
.include ../../spice/holsram16_wldrv.sp

.csparam half = {vdd/2}
.csparam supply = {vdd}

* ---------------------------------------------------------------- supplies
Vvdd   VDD 0 {vdd}
Vvss   VSS 0 0

* ---------------------------------------------------------------- probes
* circuit temperature as a voltage, 1 V a degree
Btemp  temp_probe 0 V=temper
Rtemp  temp_probe 0 1meg

* ---------------------------------------------------------------- schedule
* 100 MHz, high phase first, as in the access bench; rst_n released after
* the falling edge, the edge at 10 ns sets ready, and two accesses follow:
*  E0 20 ns  read  row 15  every address bit moves from the reset's 0
*  E0 30 ns  write row 0   every address bit moves back
* The clock stays low after the falling edge at 35 ns, for the write's
* low phase.
Vclk   clk_s  VSS PWL(0 0 0.05n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0
+ 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)
Rclk   clk_s  clk 100
Vrst   rst_s  VSS PWL(0 0 8.75n 0 8.85n {vdd})
Rrst   rst_s  rst_n 100
Vce    ce_s   VSS PWL(0 {vdd} 1n {vdd})
Rce    ce_s   ce  100
* we and the address change at the falling edges, 5 ns before the next
* rising one
Vwe    we_s   VSS PWL(0 0 25.05n 0 25.15n {vdd})
Rwe    we_s   we  100
Vaddr  addr_s VSS PWL(0 {vdd} 25.05n {vdd} 25.15n 0)
Raddr0 addr_s addr0 100
Raddr1 addr_s addr1 100
Raddr2 addr_s addr2 100
Raddr3 addr_s addr3 100
Vdin   din_s  VSS PWL(0 0 1n 0)
Rdin0  din_s  din0  100
Rdin1  din_s  din1  100
Rdin2  din_s  din2  100
Rdin3  din_s  din3  100
Rdin4  din_s  din4  100
Rdin5  din_s  din5  100
Rdin6  din_s  din6  100
Rdin7  din_s  din7  100
Rdin8  din_s  din8  100
Rdin9  din_s  din9  100
Rdin10 din_s  din10 100
Rdin11 din_s  din11 100
Rdin12 din_s  din12 100
Rdin13 din_s  din13 100
Rdin14 din_s  din14 100
Rdin15 din_s  din15 100

* ---------------------------------------------------------------- controller
Xctrl clk rst_n ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ act wr a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ ready VDD VSS holsram16_ctrl_gates

* ---------------------------------------------------------------- core paths
* as in holsram16_core: sequencing, replica, address buffers and decoder
Xseq   clk act wr sae_i rwl wlen_i pre_b_i wden_i wr_i VDD VSS holsram16_seq
Xrep   rwl pre_b_i wr_i sae_i rbl VDD VSS holsram16_replica
Xa0    a_q0 VSS VSS VDD VDD a_i0 sky130_fd_sc_hd__buf_2
Xa1    a_q1 VSS VSS VDD VDD a_i1 sky130_fd_sc_hd__buf_2
Xa2    a_q2 VSS VSS VDD VDD a_i2 sky130_fd_sc_hd__buf_2
Xa3    a_q3 VSS VSS VDD VDD a_i3 sky130_fd_sc_hd__buf_2
Xpre_low  a_i0 a_i1 wlen_i pl0 pl1 pl2 pl3 VDD VSS holsram16_predec
Xpre_high a_i2 a_i3 wlen_i ph0 ph1 ph2 ph3 VDD VSS holsram16_predec
Xwl0   pl0 ph0 wl0   VDD VSS holsram16_wldrv
Xwl1   pl1 ph0 wl1   VDD VSS holsram16_wldrv
Xwl2   pl2 ph0 wl2   VDD VSS holsram16_wldrv
Xwl3   pl3 ph0 wl3   VDD VSS holsram16_wldrv
Xwl4   pl0 ph1 wl4   VDD VSS holsram16_wldrv
Xwl5   pl1 ph1 wl5   VDD VSS holsram16_wldrv
Xwl6   pl2 ph1 wl6   VDD VSS holsram16_wldrv
Xwl7   pl3 ph1 wl7   VDD VSS holsram16_wldrv
Xwl8   pl0 ph2 wl8   VDD VSS holsram16_wldrv
Xwl9   pl1 ph2 wl9   VDD VSS holsram16_wldrv
Xwl10  pl2 ph2 wl10  VDD VSS holsram16_wldrv
Xwl11  pl3 ph2 wl11  VDD VSS holsram16_wldrv
Xwl12  pl0 ph3 wl12  VDD VSS holsram16_wldrv
Xwl13  pl1 ph3 wl13  VDD VSS holsram16_wldrv
Xwl14  pl2 ph3 wl14  VDD VSS holsram16_wldrv
Xwl15  pl3 ph3 wl15  VDD VSS holsram16_wldrv

* ---------------------------------------------------------------- loads
* Rows 0 and 15, the rows that open: each cell's two access gates, one on
* a node held at 0 by its pull-down, the other on a node at 1, bitlines
* precharged. Sizes as in holsram16_half; m= on the kit's device stands
* for the 16 cells (a wide single device binned outside the kit's range at
* -40 C when split into 16 fingers).
XMon0    VDD  wl0     q0   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd0    q0   VDD     VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff0   VDD  wl0     VDD  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon15   VDD  wl15    q15  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd15   q15  VDD     VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff15  VDD  wl15    VDD  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SAE pins of 16 amplifiers, sizes as in holsram16_senseamp: the local
* buffer's inverter and the FIRE NAND's SAE inputs
XMsbp    VDD  sae_i   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsbn    VSS  sae_i   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsfp    VDD  sae_i   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsfn    VSS  sae_i   VSS  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 m=16 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* PRE_B pins of 16 precharges, WDEN pins of 16 write drivers
XMpbl    VDD  pre_b_i VDD  VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpeq    VDD  pre_b_i VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwden   VSS  wden_i  VSS  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* data buffers of the core: a buf_2 input on each d_q, 1.73 fF in the
* kit's Liberty at tt_025C_1v80, rounded up
Cld0   d_q0   VSS 2f
Cld1   d_q1   VSS 2f
Cld2   d_q2   VSS 2f
Cld3   d_q3   VSS 2f
Cld4   d_q4   VSS 2f
Cld5   d_q5   VSS 2f
Cld6   d_q6   VSS 2f
Cld7   d_q7   VSS 2f
Cld8   d_q8   VSS 2f
Cld9   d_q9   VSS 2f
Cld10  d_q10  VSS 2f
Cld11  d_q11  VSS 2f
Cld12  d_q12  VSS 2f
Cld13  d_q13  VSS 2f
Cld14  d_q14  VSS 2f
Cld15  d_q15  VSS 2f

* wire as in holsram16_core: 16 columns and the replica's on each line
.param wire = 1
Cwl0   wl0   VSS {wire*25.5e-15}
Cwl1   wl1   VSS {wire*25.5e-15}
Cwl2   wl2   VSS {wire*25.5e-15}
Cwl3   wl3   VSS {wire*25.5e-15}
Cwl4   wl4   VSS {wire*25.5e-15}
Cwl5   wl5   VSS {wire*25.5e-15}
Cwl6   wl6   VSS {wire*25.5e-15}
Cwl7   wl7   VSS {wire*25.5e-15}
Cwl8   wl8   VSS {wire*25.5e-15}
Cwl9   wl9   VSS {wire*25.5e-15}
Cwl10  wl10  VSS {wire*25.5e-15}
Cwl11  wl11  VSS {wire*25.5e-15}
Cwl12  wl12  VSS {wire*25.5e-15}
Cwl13  wl13  VSS {wire*25.5e-15}
Cwl14  wl14  VSS {wire*25.5e-15}
Cwl15  wl15  VSS {wire*25.5e-15}
Crwl   rwl     VSS {wire*28.9e-15}
Crbl   rbl     VSS {wire*11.4e-15}
Cpre_b pre_b_i VSS {wire*25.5e-15}
Csae   sae_i   VSS {wire*40.5e-15}
Cwden  wden_i  VSS {wire*24.75e-15}

* ---------------------------------------------------------------- analysis
* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it (doc/notes/step_settings.md)
.option klu bypass=1
.control
set num_threads=1
save v(clk) v(temp_probe) v(vdd) v(wl0) v(wl15) v(sae_i) v(rbl) v(pre_b_i) v(act)
* print step and step limit
let step = 20p
tran $&step 41n 0 $&step

* every node that the deck saves must be a vector: ngspice drops a missing
* one from save without a word
foreach node clk temp_probe vdd wl0 wl15 sae_i rbl pre_b_i act
  let found = 0
  let found = length(v($node))
  if found eq 0
    echo "Error: model path: no node $node in the netlist"
    quit 1
  end
end

* the read of row 15 at E0 = 20 ns: clk 50 % to the wordline, the
* wordline to sae, clk to sae (the read's part of the shortest high phase)
meas tran e_read when v(clk)=$&half rise=1 td=19.5n
meas tran opened when v(wl15)=$&half rise=1 td=$&e_read
meas tran fired when v(sae_i)=$&half rise=1 td=$&e_read
let clk_wl_ns = (opened - e_read)*1e9
let wl_sae_ns = (fired - opened)*1e9
let clk_sae_ns = (fired - e_read)*1e9

* the write of row 0 at E0 = 30 ns: clk 50 % to the wordline; no sae
meas tran e_write when v(clk)=$&half rise=1 td=29.5n
meas tran opened_w when v(wl0)=$&half rise=1 td=$&e_write
let clk_wl_write_ns = (opened_w - e_write)*1e9
meas tran sae_write max v(sae_i) from=$&e_write to=40n
let sae_in_write = sae_write gt half

* low phases: the falling clk 50 % to precharge on (pre_b_i 50 % fall),
* and to the replica bitline back at 90 % and, after the read, sae below
* 10 %
let top90 = 0.9*supply
let bottom10 = 0.1*supply
meas tran f_read when v(clk)=$&half fall=1 td=24.5n
meas tran pre_read when v(pre_b_i)=$&half fall=1 td=$&f_read
meas tran rbl_read when v(rbl)=$&top90 rise=1 td=$&f_read
meas tran sae_low when v(sae_i)=$&bottom10 fall=1 td=$&f_read
meas tran f_write when v(clk)=$&half fall=1 td=34.5n
meas tran pre_write when v(pre_b_i)=$&half fall=1 td=$&f_write
meas tran rbl_write when v(rbl)=$&top90 rise=1 td=$&f_write
let fall_pre_read_ns = (pre_read - f_read)*1e9
let fall_pre_write_ns = (pre_write - f_write)*1e9
let last = rbl_read gt sae_low ? rbl_read : sae_low
let low_read_ns = (last - f_read)*1e9
let low_write_ns = (rbl_write - f_write)*1e9

* grid point as simulated
meas tran grid_temp find v(temp_probe) at=1n
meas tran grid_vdd find v(vdd) at=1n
print clk_wl_ns wl_sae_ns clk_sae_ns clk_wl_write_ns sae_in_write
print fall_pre_read_ns fall_pre_write_ns low_read_ns low_write_ns grid_temp grid_vdd
rusage all
.endc
.end

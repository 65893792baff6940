holsram16 model bench: controller path to the wordline and sae
* ============================================================================
* path.sp: clk to the row-15 wordline and to sae
* ============================================================================
.include header.spice
.include cells.spice
.include ../../build/spice/holsram16_ctrl_gates.sp
.include ../../spice/holsram16_predec.sp
.include ../../spice/holsram16_wldrv.sp

.csparam half = {vdd/2}

* ---------------------------------------------------------------- supplies
Vvdd   VDD 0 {vdd}
Vvss   VSS 0 0

* ---------------------------------------------------------------- probes
* circuit temperature as a voltage, 1 V a degree
Btemp  temp_probe 0 V=temper
Rtemp  temp_probe 0 1meg

* ---------------------------------------------------------------- schedule
* 400 MHz bench clock through the source's impedance, as in the access
* bench. Two reads, E0 at 5 and 15 ns: row 0, then row 15, the address
* changing mid-cycle so that every bit moves.
Vclk   clk_s  VSS PULSE(0 {vdd} 0 50p 50p 1.2n 2.5n)
Rclk   clk_s  clk 100
Vrst   rst_s  VSS PWL(0 0 3.75n 0 3.85n {vdd})
Rrst   rst_s  rst_n 100
Vce    ce_s   VSS PWL(0 {vdd} 1n {vdd})
Rce    ce_s   ce  100
Vwe    we_s   VSS PWL(0 0 1n 0)
Rwe    we_s   we  100
Vaddr  addr_s VSS PWL(0 0 10n 0 10.1n {vdd})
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
+ pre_b wlen sae wden a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ ready VDD VSS holsram16_ctrl_gates

* ---------------------------------------------------------------- core paths
* as in holsram16_core: wlen through the delay cells and the decoder, sae
* through its buffer
Xsae            sae      VSS VSS VDD VDD sae_i      sky130_fd_sc_hd__buf_12
Xwlen_g         wlen     VSS VSS VDD VDD wlen_g     sky130_fd_sc_hd__clkdlybuf4s50_1
Xwlen_d         wlen_g   VSS VSS VDD VDD wlen_d     sky130_fd_sc_hd__dlymetal6s2s_1
Xwlen           wlen_d   VSS VSS VDD VDD wlen_i     sky130_fd_sc_hd__buf_2
Xa0             a_q0     VSS VSS VDD VDD a_i0       sky130_fd_sc_hd__buf_2
Xa1             a_q1     VSS VSS VDD VDD a_i1       sky130_fd_sc_hd__buf_2
Xa2             a_q2     VSS VSS VDD VDD a_i2       sky130_fd_sc_hd__buf_2
Xa3             a_q3     VSS VSS VDD VDD a_i3       sky130_fd_sc_hd__buf_2
Xpre_low  a_i0 a_i1 wlen_i pl0 pl1 pl2 pl3 VDD VSS holsram16_predec
Xpre_high a_i2 a_i3 wlen_i ph0 ph1 ph2 ph3 VDD VSS holsram16_predec
Xwl0   pl0 ph0 wl0  VDD VSS holsram16_wldrv
Xwl1   pl1 ph0 wl1  VDD VSS holsram16_wldrv
Xwl2   pl2 ph0 wl2  VDD VSS holsram16_wldrv
Xwl3   pl3 ph0 wl3  VDD VSS holsram16_wldrv
Xwl4   pl0 ph1 wl4  VDD VSS holsram16_wldrv
Xwl5   pl1 ph1 wl5  VDD VSS holsram16_wldrv
Xwl6   pl2 ph1 wl6  VDD VSS holsram16_wldrv
Xwl7   pl3 ph1 wl7  VDD VSS holsram16_wldrv
Xwl8   pl0 ph2 wl8  VDD VSS holsram16_wldrv
Xwl9   pl1 ph2 wl9  VDD VSS holsram16_wldrv
Xwl10  pl2 ph2 wl10 VDD VSS holsram16_wldrv
Xwl11  pl3 ph2 wl11 VDD VSS holsram16_wldrv
Xwl12  pl0 ph3 wl12 VDD VSS holsram16_wldrv
Xwl13  pl1 ph3 wl13 VDD VSS holsram16_wldrv
Xwl14  pl2 ph3 wl14 VDD VSS holsram16_wldrv
Xwl15  pl3 ph3 wl15 VDD VSS holsram16_wldrv

* ---------------------------------------------------------------- loads
* Rows 0 and 15, the rows read: each cell's two access gates, one on a
* node held at 0 by its pull-down, the other on a node at 1, bitlines
* precharged. Sizes as in holsram16_half, the 16 cells as fingers.
XMon0   VDD wl0  q0  VSS sky130_fd_pr__nfet_01v8 W=6.72  L=0.15 nf=16
XMpd0   q0  VDD  VSS VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=16
XMoff0  VDD wl0  VDD VSS sky130_fd_pr__nfet_01v8 W=6.72  L=0.15 nf=16
XMon15  VDD wl15 q15 VSS sky130_fd_pr__nfet_01v8 W=6.72  L=0.15 nf=16
XMpd15  q15 VDD  VSS VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=16
XMoff15 VDD wl15 VDD VSS sky130_fd_pr__nfet_01v8 W=6.72  L=0.15 nf=16
* SAE pins of 16 sense amplifiers, sizes as in holsram16_senseamp:
* isolation pair, tail, and the set and reset gating
XMsiso  VDD sae_i VDD VDD sky130_fd_pr__pfet_01v8 W=32.0  L=0.15 nf=32
XMstail VSS sae_i VSS VSS sky130_fd_pr__nfet_01v8 W=64.0  L=0.15 nf=16
XMsgp   VDD sae_i VDD VDD sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 nf=32
XMsgn   VSS sae_i VSS VSS sky130_fd_pr__nfet_01v8 W=26.88 L=0.15 nf=32

* wire of 16 columns, 1.7 fF a column on each wordline and 7.4 fF on
* sae, as extracted from the drawn column
.param wire = 1
Cwl0   wl0   VSS {wire*27.2e-15}
Cwl1   wl1   VSS {wire*27.2e-15}
Cwl2   wl2   VSS {wire*27.2e-15}
Cwl3   wl3   VSS {wire*27.2e-15}
Cwl4   wl4   VSS {wire*27.2e-15}
Cwl5   wl5   VSS {wire*27.2e-15}
Cwl6   wl6   VSS {wire*27.2e-15}
Cwl7   wl7   VSS {wire*27.2e-15}
Cwl8   wl8   VSS {wire*27.2e-15}
Cwl9   wl9   VSS {wire*27.2e-15}
Cwl10  wl10  VSS {wire*27.2e-15}
Cwl11  wl11  VSS {wire*27.2e-15}
Cwl12  wl12  VSS {wire*27.2e-15}
Cwl13  wl13  VSS {wire*27.2e-15}
Cwl14  wl14  VSS {wire*27.2e-15}
Cwl15  wl15  VSS {wire*27.2e-15}
Csae   sae_i VSS {wire*118.4e-15}

* Input pins of the core's other first stages, from the kit's Liberty at
* tt_025C_1v80, rounded up: buf_2 1.73 fF, buf_12 9.19 fF, clkdlybuf4s50_1
* 2.17 fF
Clpre  pre_b  VSS 10f
Clwden wden   VSS 2.5f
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

* ---------------------------------------------------------------- analysis
* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
.option klu bypass=1
.control
set num_threads=1
save v(clk) v(temp_probe) v(vdd) v(wl15) v(sae_i)
* print step and step limit, as compared in doc/notes/step_settings.md
let step = 20p
tran $&step 20n 0 $&step

* the read of row 15: clk 50 % at E0 to the wordline, at E1 to sae
meas tran e0 when v(clk)=$&half rise=1 td=14.8n
meas tran opened when v(wl15)=$&half rise=1 td=$&e0
meas tran e1 when v(clk)=$&half rise=1 td=17.3n
meas tran fired when v(sae_i)=$&half rise=1 td=$&e1
let clk_wl_ns = (opened - e0)*1e9
let clk_sae_ns = (fired - e1)*1e9

* grid point as simulated
meas tran grid_temp find v(temp_probe) at=1n
meas tran grid_vdd find v(vdd) at=1n
print clk_wl_ns clk_sae_ns grid_temp grid_vdd
rusage all
.endc
.end

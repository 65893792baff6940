holsram16 model bench: column timing, drawn column and its schematic twin
* ============================================================================
* column.sp: development, sense, write and precharge of row 15
* ============================================================================
.include header.spice
.include cells.spice
.include ../../spice/holsram16_predec.sp
.include ../../spice/holsram16_wldrv.sp
.include ../../spice/holsram16_colsch.sp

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
* One access every 10 ns from 2 ns: E0 +0, E1 +2.5, E2 +5, E3 +7.5 ns.
*  access  0   1   2   3
*  op      W1  R   W0  R
*  row     15  15  15  15
*  DOUT    -   1   -   0

* start state: every cell and both dout latches at 0, both nodes set as
* in benches/core_initial.sp
* The drawn column is flat after extraction, so its nodes carry the
* schematic's path with underscores.
.nodeset v(xdut.xcol_xr0_q)=0 v(xdut.xcol_xr0_qb)={vdd} v(xdut.xcol_xr1_q)=0 v(xdut.xcol_xr1_qb)={vdd} v(xdut.xcol_xr2_q)=0 v(xdut.xcol_xr2_qb)={vdd} v(xdut.xcol_xr3_q)=0 v(xdut.xcol_xr3_qb)={vdd}
.nodeset v(xdut.xcol_xr4_q)=0 v(xdut.xcol_xr4_qb)={vdd} v(xdut.xcol_xr5_q)=0 v(xdut.xcol_xr5_qb)={vdd} v(xdut.xcol_xr6_q)=0 v(xdut.xcol_xr6_qb)={vdd} v(xdut.xcol_xr7_q)=0 v(xdut.xcol_xr7_qb)={vdd}
.nodeset v(xdut.xcol_xr8_q)=0 v(xdut.xcol_xr8_qb)={vdd} v(xdut.xcol_xr9_q)=0 v(xdut.xcol_xr9_qb)={vdd} v(xdut.xcol_xr10_q)=0 v(xdut.xcol_xr10_qb)={vdd} v(xdut.xcol_xr11_q)=0 v(xdut.xcol_xr11_qb)={vdd}
.nodeset v(xdut.xcol_xr12_q)=0 v(xdut.xcol_xr12_qb)={vdd} v(xdut.xcol_xr13_q)=0 v(xdut.xcol_xr13_qb)={vdd} v(xdut.xcol_xr14_q)=0 v(xdut.xcol_xr14_qb)={vdd} v(xdut.xcol_xr15_q)=0 v(xdut.xcol_xr15_qb)={vdd}
.nodeset v(xtwin.xr0.q)=0 v(xtwin.xr0.qb)={vdd} v(xtwin.xr1.q)=0 v(xtwin.xr1.qb)={vdd} v(xtwin.xr2.q)=0 v(xtwin.xr2.qb)={vdd} v(xtwin.xr3.q)=0 v(xtwin.xr3.qb)={vdd}
.nodeset v(xtwin.xr4.q)=0 v(xtwin.xr4.qb)={vdd} v(xtwin.xr5.q)=0 v(xtwin.xr5.qb)={vdd} v(xtwin.xr6.q)=0 v(xtwin.xr6.qb)={vdd} v(xtwin.xr7.q)=0 v(xtwin.xr7.qb)={vdd}
.nodeset v(xtwin.xr8.q)=0 v(xtwin.xr8.qb)={vdd} v(xtwin.xr9.q)=0 v(xtwin.xr9.qb)={vdd} v(xtwin.xr10.q)=0 v(xtwin.xr10.qb)={vdd} v(xtwin.xr11.q)=0 v(xtwin.xr11.qb)={vdd}
.nodeset v(xtwin.xr12.q)=0 v(xtwin.xr12.qb)={vdd} v(xtwin.xr13.q)=0 v(xtwin.xr13.qb)={vdd} v(xtwin.xr14.q)=0 v(xtwin.xr14.qb)={vdd} v(xtwin.xr15.q)=0 v(xtwin.xr15.qb)={vdd}

* The dout latches and the cells of row 15 are held for the operating
* point: from a nodeset alone the latches came up at 1 at ss, 1.62 V,
* -40 C, and a cell of row 15 at ss, 1.98 V, -40 C, so that the first read
* or write moved nothing.
.ic v(xdut.xcol_xsa_q)=0 v(xdut.xcol_xsa_qb)={vdd}
.ic v(xtwin.xsa.q)=0 v(xtwin.xsa.qb)={vdd}
.ic v(xdut.xcol_xr15_q)=0 v(xdut.xcol_xr15_qb)={vdd}
.ic v(xtwin.xr15.q)=0 v(xtwin.xr15.qb)={vdd}

* bench clock, 400 MHz, first edge at E0 of access 0
Vclk   clk_s     0 PULSE(0 {vdd} 2n 50p 50p 1.2n 2.5n)
Rclk   clk_s     clk      100
Vrst   rst_s     0 PWL(0 0 1n 0 1.1n {vdd})
Rrst   rst_s     rst_n    100

* flip-flop inputs, 1.25 ns ahead of the edge that takes them
* wlen: E0 to E1 on a read, E0 to E2 on a write
Vwlen  wlen_s    0 PWL(0 0 0.75n 0 0.83n {vdd} 5.75n {vdd} 5.83n 0
+ 10.75n 0 10.83n {vdd} 13.25n {vdd} 13.33n 0  20.75n 0 20.83n {vdd} 25.75n {vdd} 25.83n 0
+ 30.75n 0 30.83n {vdd} 33.25n {vdd} 33.33n 0)
* wden: E0 to E2 of each write
Vwden  wden_s    0 PWL(0 0 0.75n 0 0.83n {vdd} 5.75n {vdd} 5.83n 0
+ 20.75n 0 20.83n {vdd} 25.75n {vdd} 25.83n 0)
* sae: E1 to E3 of each read
Vsae   sae_s     0 PWL(0 0 13.25n 0 13.33n {vdd} 18.25n {vdd} 18.33n 0
+ 33.25n 0 33.33n {vdd} 38.25n {vdd} 38.33n 0)
* pre_b: E0 to E3 of every access
Vpre   pre_s     0 PWL(0 0 0.75n 0 0.83n {vdd} 8.25n {vdd} 8.33n 0
+ 10.75n 0 10.83n {vdd} 18.25n {vdd} 18.33n 0  20.75n 0 20.83n {vdd} 28.25n {vdd} 28.33n 0
+ 30.75n 0 30.83n {vdd} 38.25n {vdd} 38.33n 0)
* data: 1 for access 0, 0 for access 2
Vd     d_s       0 PWL(0 {vdd} 20.75n {vdd} 20.83n 0)
Rwlen  wlen_s    wlen_d   1k
Rwden  wden_s    wden_d   1k
Rsae   sae_s     sae_d    1k
Rpre   pre_s     pre_d    1k
Rd     d_s       d_d      1k

* ---------------------------------------------------------------- controller
* the controller's output flip-flops: wlen and wden behind a kit clock gate
* that never closes, sae, pre_b and data on the clock pin
Xgate  clk VDD VSS VSS VDD VDD enable_clk sky130_fd_sc_hd__dlclkp_1
Xfwlen enable_clk wlen_d rst_n VSS VSS VDD VDD WLEN sky130_fd_sc_hd__dfrtp_1
Xfwden enable_clk wden_d rst_n VSS VSS VDD VDD WDEN sky130_fd_sc_hd__dfrtp_1
Xfsae  clk sae_d rst_n VSS VSS VDD VDD SAEQ sky130_fd_sc_hd__dfrtp_1
Xfpre  clk pre_d rst_n VSS VSS VDD VDD PREQ sky130_fd_sc_hd__dfrtp_1
Xfd    clk d_d   rst_n VSS VSS VDD VDD DQ   sky130_fd_sc_hd__dfrtp_1

* ---------------------------------------------------------------- core paths
* as in holsram16_core
Xpre_b  PREQ    VSS VSS VDD VDD PRE_B   sky130_fd_sc_hd__buf_12
Xsae    SAEQ    VSS VSS VDD VDD SAE     sky130_fd_sc_hd__buf_12
Xwlen_g WLEN    VSS VSS VDD VDD wlen_g  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwlen_m wlen_g  VSS VSS VDD VDD wlen_m  sky130_fd_sc_hd__dlymetal6s2s_1
Xwlen   wlen_m  VSS VSS VDD VDD wlen_i  sky130_fd_sc_hd__buf_2
Xwden_g WDEN    VSS VSS VDD VDD wden_g  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwden_m wden_g  VSS VSS VDD VDD wden_m  sky130_fd_sc_hd__dlymetal6s2s_1
Xwden   wden_m  VSS VSS VDD VDD WDEN_I  sky130_fd_sc_hd__buf_8
Xd      DQ      VSS VSS VDD VDD D       sky130_fd_sc_hd__buf_2
Xdb     D       VSS VSS VDD VDD DB      sky130_fd_sc_hd__inv_2

* address buffers, row 15 throughout
Raddr  VDD     addr_in  1k
Xa0    addr_in VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2
Xa1    addr_in VSS VSS VDD VDD a1 sky130_fd_sc_hd__buf_2
Xa2    addr_in VSS VSS VDD VDD a2 sky130_fd_sc_hd__buf_2
Xa3    addr_in VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_2

* decoder of the core, all 16 drivers
Xpre_low  a0 a1 wlen_i pl0 pl1 pl2 pl3 VDD VSS holsram16_predec
Xpre_high a2 a3 wlen_i ph0 ph1 ph2 ph3 VDD VSS holsram16_predec
Xwl0   pl0 ph0 WL0  VDD VSS holsram16_wldrv
Xwl1   pl1 ph0 WL1  VDD VSS holsram16_wldrv
Xwl2   pl2 ph0 WL2  VDD VSS holsram16_wldrv
Xwl3   pl3 ph0 WL3  VDD VSS holsram16_wldrv
Xwl4   pl0 ph1 WL4  VDD VSS holsram16_wldrv
Xwl5   pl1 ph1 WL5  VDD VSS holsram16_wldrv
Xwl6   pl2 ph1 WL6  VDD VSS holsram16_wldrv
Xwl7   pl3 ph1 WL7  VDD VSS holsram16_wldrv
Xwl8   pl0 ph2 WL8  VDD VSS holsram16_wldrv
Xwl9   pl1 ph2 WL9  VDD VSS holsram16_wldrv
Xwl10  pl2 ph2 WL10 VDD VSS holsram16_wldrv
Xwl11  pl3 ph2 WL11 VDD VSS holsram16_wldrv
Xwl12  pl0 ph3 WL12 VDD VSS holsram16_wldrv
Xwl13  pl1 ph3 WL13 VDD VSS holsram16_wldrv
Xwl14  pl2 ph3 WL14 VDD VSS holsram16_wldrv
Xwl15  pl3 ph3 WL15 VDD VSS holsram16_wldrv

* ---------------------------------------------------------------- columns
* column 15 as drawn, and a schematic column standing for the other 15,
* with the same data
Xdut WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B D DB WDEN_I SAE DOUT BL BLB VDD VSS holsram16_column
Xtwin WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B D DB WDEN_I SAE TDOUT TBL TBLB VDD VSS holsram16_colsch

* ---------------------------------------------------------------- the other 14 columns
* Row 15, the row used: each cell's two access gates, one on a node held
* at 0 by its pull-down, the other on a node at 1, bitlines precharged.
* Sizes as in holsram16_half, the 14 cells as fingers.
XMon15  VDD WL15 q15 VSS sky130_fd_pr__nfet_01v8 W=5.88  L=0.15 nf=14
XMpd15  q15 VDD  VSS VSS sky130_fd_pr__nfet_01v8 W=11.76 L=0.15 nf=14
XMoff15 VDD WL15 VDD VSS sky130_fd_pr__nfet_01v8 W=5.88  L=0.15 nf=14
* SAE pins of 14 sense amplifiers, sizes as in holsram16_senseamp:
* isolation pair, tail, and the set and reset gating
XMsiso  VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=28.0  L=0.15 nf=28
XMstail VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=56.0  L=0.15 nf=14
XMsgp   VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 W=11.76 L=0.15 nf=28
XMsgn   VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=23.52 L=0.15 nf=28
* PRE_B pins of 14 precharge blocks, WDEN pins of 14 write drivers
XMpbl   VDD PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=28.0 L=0.15 nf=28
XMpeq   VDD PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=7.0  L=0.15 nf=14
XMwden  VSS WDEN_I VSS VSS sky130_fd_pr__nfet_01v8 W=56.0 L=0.15 nf=28

* wire of the schematic columns, as in holsram16_core; the drawn column's
* own wire comes from its extraction
.param wire = 1
Ctbl   TBL    VSS  {wire*8.7e-15}
Ctblb  TBLB   VSS  {wire*8.7e-15}
Cwl0   WL0    VSS  {wire*25.5e-15}
Cwl1   WL1    VSS  {wire*25.5e-15}
Cwl2   WL2    VSS  {wire*25.5e-15}
Cwl3   WL3    VSS  {wire*25.5e-15}
Cwl4   WL4    VSS  {wire*25.5e-15}
Cwl5   WL5    VSS  {wire*25.5e-15}
Cwl6   WL6    VSS  {wire*25.5e-15}
Cwl7   WL7    VSS  {wire*25.5e-15}
Cwl8   WL8    VSS  {wire*25.5e-15}
Cwl9   WL9    VSS  {wire*25.5e-15}
Cwl10  WL10   VSS  {wire*25.5e-15}
Cwl11  WL11   VSS  {wire*25.5e-15}
Cwl12  WL12   VSS  {wire*25.5e-15}
Cwl13  WL13   VSS  {wire*25.5e-15}
Cwl14  WL14   VSS  {wire*25.5e-15}
Cwl15  WL15   VSS  {wire*25.5e-15}
Cpre_b PRE_B  VSS  {wire*25.5e-15}
Csae   SAE    VSS  {wire*111e-15}
Cwden  WDEN_I VSS  {wire*25.5e-15}

* output loads as in the access bench: a kit flip-flop's D pin and wire
Cpin   DOUT   VSS  2f
Cwire  DOUT   VSS  10f
Ctpin  TDOUT  VSS  2f
Ctwire TDOUT  VSS  10f

* ---------------------------------------------------------------- analysis
* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it; every printed figure stays within the
* bounds of the step comparisons (doc/notes/step_settings.md)
.option klu bypass=1
.control
set num_threads=1
save v(clk) v(temp_probe) v(vdd) v(wl15) v(sae) v(bl) v(blb) v(tbl) v(tblb)
+ v(dout) v(tdout) v(xdut.xcol_xr15_q) v(xtwin.xr15.q)
* the nodes of the nodesets and initial conditions, for the check below
save v(xdut.xcol_xr0_q) v(xdut.xcol_xr0_qb) v(xdut.xcol_xr1_q)
+ v(xdut.xcol_xr1_qb) v(xdut.xcol_xr2_q) v(xdut.xcol_xr2_qb)
+ v(xdut.xcol_xr3_q) v(xdut.xcol_xr3_qb) v(xdut.xcol_xr4_q)
+ v(xdut.xcol_xr4_qb) v(xdut.xcol_xr5_q) v(xdut.xcol_xr5_qb)
+ v(xdut.xcol_xr6_q) v(xdut.xcol_xr6_qb) v(xdut.xcol_xr7_q)
+ v(xdut.xcol_xr7_qb) v(xdut.xcol_xr8_q) v(xdut.xcol_xr8_qb)
+ v(xdut.xcol_xr9_q) v(xdut.xcol_xr9_qb) v(xdut.xcol_xr10_q)
+ v(xdut.xcol_xr10_qb) v(xdut.xcol_xr11_q) v(xdut.xcol_xr11_qb)
+ v(xdut.xcol_xr12_q) v(xdut.xcol_xr12_qb) v(xdut.xcol_xr13_q)
+ v(xdut.xcol_xr13_qb) v(xdut.xcol_xr14_q) v(xdut.xcol_xr14_qb)
+ v(xdut.xcol_xr15_qb) v(xtwin.xr0.q) v(xtwin.xr0.qb) v(xtwin.xr1.q)
+ v(xtwin.xr1.qb) v(xtwin.xr2.q) v(xtwin.xr2.qb) v(xtwin.xr3.q)
+ v(xtwin.xr3.qb) v(xtwin.xr4.q) v(xtwin.xr4.qb) v(xtwin.xr5.q)
+ v(xtwin.xr5.qb) v(xtwin.xr6.q) v(xtwin.xr6.qb) v(xtwin.xr7.q)
+ v(xtwin.xr7.qb) v(xtwin.xr8.q) v(xtwin.xr8.qb) v(xtwin.xr9.q)
+ v(xtwin.xr9.qb) v(xtwin.xr10.q) v(xtwin.xr10.qb) v(xtwin.xr11.q)
+ v(xtwin.xr11.qb) v(xtwin.xr12.q) v(xtwin.xr12.qb) v(xtwin.xr13.q)
+ v(xtwin.xr13.qb) v(xtwin.xr14.q) v(xtwin.xr14.qb) v(xtwin.xr15.qb)
+ v(xdut.xcol_xsa_q) v(xdut.xcol_xsa_qb) v(xtwin.xsa.q) v(xtwin.xsa.qb)
* print step and step limit, as compared in doc/notes/step_settings.md
let step = 20p
tran $&step 42n 0 $&step

* every node that a nodeset, an initial condition or a save names must be a
* vector: ngspice only warns of a nodeset on a missing node, and drops a
* missing one from save without a word
foreach node clk temp_probe vdd wl15 sae bl blb tbl tblb dout tdout
+ xdut.xcol_xr0_q xdut.xcol_xr0_qb xdut.xcol_xr1_q xdut.xcol_xr1_qb
+ xdut.xcol_xr2_q xdut.xcol_xr2_qb xdut.xcol_xr3_q xdut.xcol_xr3_qb
+ xdut.xcol_xr4_q xdut.xcol_xr4_qb xdut.xcol_xr5_q xdut.xcol_xr5_qb
+ xdut.xcol_xr6_q xdut.xcol_xr6_qb xdut.xcol_xr7_q xdut.xcol_xr7_qb
+ xdut.xcol_xr8_q xdut.xcol_xr8_qb xdut.xcol_xr9_q xdut.xcol_xr9_qb
+ xdut.xcol_xr10_q xdut.xcol_xr10_qb xdut.xcol_xr11_q xdut.xcol_xr11_qb
+ xdut.xcol_xr12_q xdut.xcol_xr12_qb xdut.xcol_xr13_q xdut.xcol_xr13_qb
+ xdut.xcol_xr14_q xdut.xcol_xr14_qb xdut.xcol_xr15_q xdut.xcol_xr15_qb
+ xtwin.xr0.q xtwin.xr0.qb xtwin.xr1.q xtwin.xr1.qb xtwin.xr2.q xtwin.xr2.qb
+ xtwin.xr3.q xtwin.xr3.qb xtwin.xr4.q xtwin.xr4.qb xtwin.xr5.q xtwin.xr5.qb
+ xtwin.xr6.q xtwin.xr6.qb xtwin.xr7.q xtwin.xr7.qb xtwin.xr8.q xtwin.xr8.qb
+ xtwin.xr9.q xtwin.xr9.qb xtwin.xr10.q xtwin.xr10.qb xtwin.xr11.q
+ xtwin.xr11.qb xtwin.xr12.q xtwin.xr12.qb xtwin.xr13.q xtwin.xr13.qb
+ xtwin.xr14.q xtwin.xr14.qb xtwin.xr15.q xtwin.xr15.qb xdut.xcol_xsa_q
+ xdut.xcol_xsa_qb xtwin.xsa.q xtwin.xsa.qb
  let found = 0
  let found = length(v($node))
  if found eq 0
    echo "Error: model column: no node $node in the netlist"
    quit 1
  end
end

* reads: wordline 50 % to a 100 mV split, sae 50 % to each dout's 50 %,
* and clk 50 % at E3 to both bitlines of the drawn column within 50 mV
* of vdd
let develop = 0
let sense = 0
let restore = 0
let read_errors = 0
let recovered = supply - 0.05
let parted = abs(v(bl) - v(blb))
let twin_parted = abs(v(tbl) - v(tblb))
let lower = (v(bl) + v(blb) - abs(v(bl) - v(blb)))/2
foreach k 1 3
  let start = 2n + $k*10n
  meas tran opening when v(wl15)=$&half rise=1 td=$&start
  meas tran split when parted=0.1 rise=1 td=$&start
  meas tran twin_split when twin_parted=0.1 rise=1 td=$&start
  let this = split - opening
  let develop = this gt develop ? this : develop
  let this = twin_split - opening
  let develop = this gt develop ? this : develop

  meas tran firing when v(sae)=$&half rise=1 td=$&start
  meas tran settled when v(dout)=$&half cross=1 td=$&firing
  meas tran twin_settled when v(tdout)=$&half cross=1 td=$&firing
  let this = settled - firing
  let sense = this gt sense ? this : sense
  let this = twin_settled - firing
  let sense = this gt sense ? this : sense

  * each dout must move in the read and hold the word at its end
  let expected = $k eq 1 ? 1 : 0
  let sample = start + 9.9n
  meas tran prior find v(dout) at=$&firing
  meas tran twin_prior find v(tdout) at=$&firing
  meas tran level find v(dout) at=$&sample
  meas tran twin_level find v(tdout) at=$&sample
  let read_errors = read_errors + ((prior gt half) eq expected) + ((twin_prior gt half) eq expected)
  let read_errors = read_errors + ((level gt half) ne expected) + ((twin_level gt half) ne expected)

  let e3 = start + 7.3n
  meas tran closing when v(clk)=$&half rise=1 td=$&e3
  meas tran restored when lower=$&recovered rise=1 td=$&closing
  let this = restored - closing
  let restore = this gt restore ? this : restore
end

* writes: wordline 50 % to the far cell's node crossing vdd/2; each cell
* must hold the other value before and the written one at the end
let write = 0
let write_errors = 0
foreach k 0 2
  let start = 2n + $k*10n
  let written = $k eq 0 ? 1 : 0
  let sample = start + 9.9n
  meas tran opening when v(wl15)=$&half rise=1 td=$&start
  meas tran flipped when v(xdut.xcol_xr15_q)=$&half cross=1 td=$&start
  meas tran twin_flipped when v(xtwin.xr15.q)=$&half cross=1 td=$&start
  let this = flipped - opening
  let write = this gt write ? this : write
  let this = twin_flipped - opening
  let write = this gt write ? this : write
  meas tran prior find v(xdut.xcol_xr15_q) at=$&start
  meas tran twin_prior find v(xtwin.xr15.q) at=$&start
  meas tran level find v(xdut.xcol_xr15_q) at=$&sample
  meas tran twin_level find v(xtwin.xr15.q) at=$&sample
  let write_errors = write_errors + ((prior gt half) eq written) + ((twin_prior gt half) eq written)
  let write_errors = write_errors + ((level gt half) ne written) + ((twin_level gt half) ne written)
end

let develop_ns = develop*1e9
let sae_dout_ns = sense*1e9
let write_ns = write*1e9
let precharge_ns = restore*1e9

* grid point as simulated
meas tran grid_temp find v(temp_probe) at=1n
meas tran grid_vdd find v(vdd) at=1n
print develop_ns sae_dout_ns write_ns precharge_ns read_errors write_errors grid_temp grid_vdd
rusage all
.endc
.end

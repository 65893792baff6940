holsram16 model bench: column 15 drawn and its schematic twin on the self-timed core
* ============================================================================
* column.sp: sense, write and precharge of row 15
* ============================================================================
* Column 15 as drawn (from the extraction) and its schematic twin, with
* the core's sequencing block, replica and decoder and the other 14
* columns as their loads. CLK, ACT and WR come from sources: every figure
* here is timed from an event inside the core (sae, the wordline,
* precharge on), and the path deck gives the controller's part.
.include header.spice
.include cells.spice
.include ../../spice/holsram16_seq.sp
.include ../../spice/holsram16_replica.sp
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
* One access every 10 ns at 100 MHz, high phase first, E0 at 2 ns + 10 ns k:
*  access  0   1   2   3
*  op      W1  R   W0  R
*  row     15  15  15  15
*  DOUT    -   1   -   0
* ACT rises 0.6 ns after each rising edge and falls 0.6 ns after the
* falling one, WR is high from 0.5 ns after a write's edge to 0.5 ns after
* the next, and the data moves with WR, as the controller's flip-flops
* give them.
Vclk   clk_s VSS PWL(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0
+ 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0)
Rclk   clk_s CLK 100
Vact   act_s VSS PWL(0 0 2.6n 0 2.68n {vdd} 7.6n {vdd} 7.68n 0 12.6n 0 12.68n {vdd} 17.6n {vdd} 17.68n 0
+ 22.6n 0 22.68n {vdd} 27.6n {vdd} 27.68n 0 32.6n 0 32.68n {vdd} 37.6n {vdd} 37.68n 0)
Ract   act_s ACT 100
Vwr    wr_s  VSS PWL(0 0 2.5n 0 2.58n {vdd} 12.5n {vdd} 12.58n 0 22.5n 0 22.58n {vdd} 32.5n {vdd} 32.58n 0)
Rwr    wr_s  WR  100
Vd     d_s   VSS PWL(0 0 2.5n 0 2.58n {vdd} 22.5n {vdd} 22.58n 0)
Rd     d_s   DQ  100
* address held at row 15
Raddr  VDD   AQ  100

* start state: every cell and both dout latches at 0, set with .ic on
* both nodes, which holds them for the operating point and lets go at the
* first time point. The drawn column is flat after extraction, so its
* nodes carry the schematic's path with underscores. Nodesets alone left
* two cells at 1 and one between the rails at tt, 1.62 V, -40 C, and the
* conductances of benches/core_initial.sp (with or without the nodesets)
* brought no operating point at ff, 1.62 V, -40 C
* (doc/notes/model_column_start_state.md).
.ic v(xdut.xcol_xr0_q)=0 v(xdut.xcol_xr0_qb)={vdd} v(xdut.xcol_xr1_q)=0 v(xdut.xcol_xr1_qb)={vdd} v(xdut.xcol_xr2_q)=0 v(xdut.xcol_xr2_qb)={vdd} v(xdut.xcol_xr3_q)=0 v(xdut.xcol_xr3_qb)={vdd}
.ic v(xdut.xcol_xr4_q)=0 v(xdut.xcol_xr4_qb)={vdd} v(xdut.xcol_xr5_q)=0 v(xdut.xcol_xr5_qb)={vdd} v(xdut.xcol_xr6_q)=0 v(xdut.xcol_xr6_qb)={vdd} v(xdut.xcol_xr7_q)=0 v(xdut.xcol_xr7_qb)={vdd}
.ic v(xdut.xcol_xr8_q)=0 v(xdut.xcol_xr8_qb)={vdd} v(xdut.xcol_xr9_q)=0 v(xdut.xcol_xr9_qb)={vdd} v(xdut.xcol_xr10_q)=0 v(xdut.xcol_xr10_qb)={vdd} v(xdut.xcol_xr11_q)=0 v(xdut.xcol_xr11_qb)={vdd}
.ic v(xdut.xcol_xr12_q)=0 v(xdut.xcol_xr12_qb)={vdd} v(xdut.xcol_xr13_q)=0 v(xdut.xcol_xr13_qb)={vdd} v(xdut.xcol_xr14_q)=0 v(xdut.xcol_xr14_qb)={vdd} v(xdut.xcol_xr15_q)=0 v(xdut.xcol_xr15_qb)={vdd}
.ic v(xdut.xcol_xsa_q)=0 v(xdut.xcol_xsa_qb)={vdd} v(xtwin.xr0.q)=0 v(xtwin.xr0.qb)={vdd} v(xtwin.xr1.q)=0 v(xtwin.xr1.qb)={vdd} v(xtwin.xr2.q)=0 v(xtwin.xr2.qb)={vdd}
* the replica bitline precharged and sae low, as in the idle state: at tt,
* 1.62 V, -40 C the operating point put sae at 0.56 V, and its rise in
* the first nanosecond set the schematic twin's dout latch before any
* access (doc/notes/model_column_start_state.md)
.ic v(rbl)={vdd} v(sae)=0
.ic v(xtwin.xr3.q)=0 v(xtwin.xr3.qb)={vdd} v(xtwin.xr4.q)=0 v(xtwin.xr4.qb)={vdd} v(xtwin.xr5.q)=0 v(xtwin.xr5.qb)={vdd} v(xtwin.xr6.q)=0 v(xtwin.xr6.qb)={vdd}
.ic v(xtwin.xr7.q)=0 v(xtwin.xr7.qb)={vdd} v(xtwin.xr8.q)=0 v(xtwin.xr8.qb)={vdd} v(xtwin.xr9.q)=0 v(xtwin.xr9.qb)={vdd} v(xtwin.xr10.q)=0 v(xtwin.xr10.qb)={vdd}
.ic v(xtwin.xr11.q)=0 v(xtwin.xr11.qb)={vdd} v(xtwin.xr12.q)=0 v(xtwin.xr12.qb)={vdd} v(xtwin.xr13.q)=0 v(xtwin.xr13.qb)={vdd} v(xtwin.xr14.q)=0 v(xtwin.xr14.qb)={vdd}
.ic v(xtwin.xr15.q)=0 v(xtwin.xr15.qb)={vdd} v(xtwin.xsa.q)=0 v(xtwin.xsa.qb)={vdd}

* ---------------------------------------------------------------- core paths
* as in holsram16_core: sequencing, replica, address and data buffers,
* decoder
Xseq   CLK ACT WR SAE rwl wlen_i PRE_B WDEN wr_i VDD VSS holsram16_seq
Xrep   rwl PRE_B wr_i SAE rbl VDD VSS holsram16_replica
Xa0    AQ   VSS VSS VDD VDD a_i0 sky130_fd_sc_hd__buf_2
Xa1    AQ   VSS VSS VDD VDD a_i1 sky130_fd_sc_hd__buf_2
Xa2    AQ   VSS VSS VDD VDD a_i2 sky130_fd_sc_hd__buf_2
Xa3    AQ   VSS VSS VDD VDD a_i3 sky130_fd_sc_hd__buf_2
Xd     DQ   VSS VSS VDD VDD D    sky130_fd_sc_hd__buf_2
Xdb    D    VSS VSS VDD VDD DB   sky130_fd_sc_hd__inv_2
Xpre_low  a_i0 a_i1 wlen_i pl0 pl1 pl2 pl3 VDD VSS holsram16_predec
Xpre_high a_i2 a_i3 wlen_i ph0 ph1 ph2 ph3 VDD VSS holsram16_predec
Xwl0   pl0 ph0 WL0   VDD VSS holsram16_wldrv
Xwl1   pl1 ph0 WL1   VDD VSS holsram16_wldrv
Xwl2   pl2 ph0 WL2   VDD VSS holsram16_wldrv
Xwl3   pl3 ph0 WL3   VDD VSS holsram16_wldrv
Xwl4   pl0 ph1 WL4   VDD VSS holsram16_wldrv
Xwl5   pl1 ph1 WL5   VDD VSS holsram16_wldrv
Xwl6   pl2 ph1 WL6   VDD VSS holsram16_wldrv
Xwl7   pl3 ph1 WL7   VDD VSS holsram16_wldrv
Xwl8   pl0 ph2 WL8   VDD VSS holsram16_wldrv
Xwl9   pl1 ph2 WL9   VDD VSS holsram16_wldrv
Xwl10  pl2 ph2 WL10  VDD VSS holsram16_wldrv
Xwl11  pl3 ph2 WL11  VDD VSS holsram16_wldrv
Xwl12  pl0 ph3 WL12  VDD VSS holsram16_wldrv
Xwl13  pl1 ph3 WL13  VDD VSS holsram16_wldrv
Xwl14  pl2 ph3 WL14  VDD VSS holsram16_wldrv
Xwl15  pl3 ph3 WL15  VDD VSS holsram16_wldrv

* ---------------------------------------------------------------- columns
* column 15 as drawn, and its schematic twin on the same lines; the twin
* reads and writes the same data, and stands for one of the 15 schematic
* columns of the core
Xdut  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B D DB WDEN SAE DOUT BL BLB VDD VSS holsram16_column
Xtwin WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B D DB WDEN SAE TDOUT TBL TBLB VDD VSS holsram16_colsch

* ---------------------------------------------------------------- the other 14 columns
* Row 15, the row used: each cell's two access gates, one on a node held
* at 0 by its pull-down, the other on a node at 1, bitlines precharged.
* Sizes as in holsram16_half; m= on the kit's device stands for the 14
* cells.
XMon15   VDD  WL15    q15  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd15   q15  VDD     VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=14 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff15  VDD  WL15    VDD  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SAE pins of 14 amplifiers, sizes as in holsram16_senseamp: the local
* buffer's inverter and the FIRE NAND's SAE inputs
XMsbp    VDD  SAE     VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsbn    VSS  SAE     VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=14 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsfp    VDD  SAE     VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 m=14 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsfn    VSS  SAE     VSS  VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 m=14 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* PRE_B pins of 14 precharges, WDEN pins of 14 write drivers
XMpbl    VDD  PRE_B   VDD  VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpeq    VDD  PRE_B   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 m=14 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwden   VSS  WDEN    VSS  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire as in holsram16_core: 16 columns and the replica's on each line;
* the twin's bitlines, dout and amplifier nets as on a schematic column
* there; the drawn column brings its own
.param wire = 1
Cwl0   WL0   VSS {wire*25.5e-15}
Cwl1   WL1   VSS {wire*25.5e-15}
Cwl2   WL2   VSS {wire*25.5e-15}
Cwl3   WL3   VSS {wire*25.5e-15}
Cwl4   WL4   VSS {wire*25.5e-15}
Cwl5   WL5   VSS {wire*25.5e-15}
Cwl6   WL6   VSS {wire*25.5e-15}
Cwl7   WL7   VSS {wire*25.5e-15}
Cwl8   WL8   VSS {wire*25.5e-15}
Cwl9   WL9   VSS {wire*25.5e-15}
Cwl10  WL10  VSS {wire*25.5e-15}
Cwl11  WL11  VSS {wire*25.5e-15}
Cwl12  WL12  VSS {wire*25.5e-15}
Cwl13  WL13  VSS {wire*25.5e-15}
Cwl14  WL14  VSS {wire*25.5e-15}
Cwl15  WL15  VSS {wire*25.5e-15}
Crwl   rwl   VSS {wire*28.9e-15}
Crbl   rbl   VSS {wire*11.4e-15}
Cpre_b PRE_B VSS {wire*25.5e-15}
Csae   SAE   VSS {wire*40.5e-15}
Cwden  WDEN  VSS {wire*24.75e-15}
Ctbl   TBL   VSS {wire*11.4e-15}
Ctblb  TBLB  VSS {wire*11.4e-15}
Ctdout TDOUT VSS {wire*1.24e-15}
Ctssa     xtwin.xsa.sa     VSS {wire*6.45e-15}
Ctssab    xtwin.xsa.sab    VSS {wire*6.45e-15}
Ctstail   xtwin.xsa.tail   VSS {wire*2.19e-15}
Ctsiso    xtwin.xsa.iso    VSS {wire*4.19e-15}
Ctssaen   xtwin.xsa.saen   VSS {wire*2.01e-15}
Ctsfireb  xtwin.xsa.fireb  VSS {wire*2.88e-15}
Ctsfire   xtwin.xsa.fire   VSS {wire*12.06e-15}
Ctsnfire  xtwin.xsa.nfire  VSS {wire*0.66e-15}
Ctsra     xtwin.xsa.ra     VSS {wire*2.09e-15}
Ctsrb     xtwin.xsa.rb     VSS {wire*2.09e-15}
Ctsresb   xtwin.xsa.resb   VSS {wire*3.26e-15}
Ctssetb   xtwin.xsa.setb   VSS {wire*3.47e-15}
Ctsnres   xtwin.xsa.nres   VSS {wire*0.58e-15}
Ctsnset   xtwin.xsa.nset   VSS {wire*0.58e-15}
Ctsq      xtwin.xsa.q      VSS {wire*2.56e-15}
Ctsqb     xtwin.xsa.qb     VSS {wire*3.37e-15}
Ctsnq     xtwin.xsa.nq     VSS {wire*0.51e-15}
Ctsnqb    xtwin.xsa.nqb    VSS {wire*0.5e-15}

* output loads as in the access bench: a kit flip-flop's D pin and wire
Cpin   DOUT  VSS 2f
Cwire  DOUT  VSS 10f
Ctpin  TDOUT VSS 2f
Ctwire TDOUT VSS 10f

* ---------------------------------------------------------------- analysis
* bypass=1: a device whose terminal voltages moved less than the tolerances
* since its last evaluation keeps it (doc/notes/step_settings.md)
.option klu bypass=1
.control
set num_threads=1
save v(clk) v(temp_probe) v(vdd) v(wl15) v(sae) v(pre_b) v(rbl) v(bl) v(blb)
+ v(tbl) v(tblb) v(dout) v(tdout) v(xdut.xcol_xr0_q) v(xdut.xcol_xr0_qb)
+ v(xdut.xcol_xr1_q) v(xdut.xcol_xr1_qb) v(xdut.xcol_xr2_q)
+ v(xdut.xcol_xr2_qb) v(xdut.xcol_xr3_q) v(xdut.xcol_xr3_qb)
+ v(xdut.xcol_xr4_q) v(xdut.xcol_xr4_qb) v(xdut.xcol_xr5_q)
+ v(xdut.xcol_xr5_qb) v(xdut.xcol_xr6_q) v(xdut.xcol_xr6_qb)
+ v(xdut.xcol_xr7_q) v(xdut.xcol_xr7_qb) v(xdut.xcol_xr8_q)
+ v(xdut.xcol_xr8_qb) v(xdut.xcol_xr9_q) v(xdut.xcol_xr9_qb)
+ v(xdut.xcol_xr10_q) v(xdut.xcol_xr10_qb) v(xdut.xcol_xr11_q)
+ v(xdut.xcol_xr11_qb) v(xdut.xcol_xr12_q) v(xdut.xcol_xr12_qb)
+ v(xdut.xcol_xr13_q) v(xdut.xcol_xr13_qb) v(xdut.xcol_xr14_q)
+ v(xdut.xcol_xr14_qb) v(xdut.xcol_xr15_q) v(xdut.xcol_xr15_qb)
+ v(xtwin.xr0.q) v(xtwin.xr0.qb) v(xtwin.xr1.q) v(xtwin.xr1.qb)
+ v(xtwin.xr2.q) v(xtwin.xr2.qb) v(xtwin.xr3.q) v(xtwin.xr3.qb)
+ v(xtwin.xr4.q) v(xtwin.xr4.qb) v(xtwin.xr5.q) v(xtwin.xr5.qb)
+ v(xtwin.xr6.q) v(xtwin.xr6.qb) v(xtwin.xr7.q) v(xtwin.xr7.qb)
+ v(xtwin.xr8.q) v(xtwin.xr8.qb) v(xtwin.xr9.q) v(xtwin.xr9.qb)
+ v(xtwin.xr10.q) v(xtwin.xr10.qb) v(xtwin.xr11.q) v(xtwin.xr11.qb)
+ v(xtwin.xr12.q) v(xtwin.xr12.qb) v(xtwin.xr13.q) v(xtwin.xr13.qb)
+ v(xtwin.xr14.q) v(xtwin.xr14.qb) v(xtwin.xr15.q) v(xtwin.xr15.qb)
+ v(xdut.xcol_xsa_q) v(xdut.xcol_xsa_qb) v(xtwin.xsa.q) v(xtwin.xsa.qb)
* print step and step limit
let step = 20p
tran $&step 41.9n 0 $&step

* every node that a nodeset, an initial condition or a save names must be a
* vector: ngspice only warns of a nodeset on a missing node, and drops a
* missing one from save without a word
foreach node clk temp_probe vdd wl15 sae pre_b rbl bl blb tbl tblb dout
+ tdout xdut.xcol_xr0_q xdut.xcol_xr0_qb xdut.xcol_xr1_q xdut.xcol_xr1_qb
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

* start state found in every cell and both dout latches
let start_held = 0
let start_held = start_held + (v(xdut.xcol_xr0_q)[0] lt 0.1*v(xdut.xcol_xr0_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr1_q)[0] lt 0.1*v(xdut.xcol_xr1_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr2_q)[0] lt 0.1*v(xdut.xcol_xr2_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr3_q)[0] lt 0.1*v(xdut.xcol_xr3_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr4_q)[0] lt 0.1*v(xdut.xcol_xr4_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr5_q)[0] lt 0.1*v(xdut.xcol_xr5_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr6_q)[0] lt 0.1*v(xdut.xcol_xr6_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr7_q)[0] lt 0.1*v(xdut.xcol_xr7_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr8_q)[0] lt 0.1*v(xdut.xcol_xr8_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr9_q)[0] lt 0.1*v(xdut.xcol_xr9_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr10_q)[0] lt 0.1*v(xdut.xcol_xr10_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr11_q)[0] lt 0.1*v(xdut.xcol_xr11_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr12_q)[0] lt 0.1*v(xdut.xcol_xr12_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr13_q)[0] lt 0.1*v(xdut.xcol_xr13_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr14_q)[0] lt 0.1*v(xdut.xcol_xr14_qb)[0])
let start_held = start_held + (v(xdut.xcol_xr15_q)[0] lt 0.1*v(xdut.xcol_xr15_qb)[0])
let start_held = start_held + (v(xtwin.xr0.q)[0] lt 0.1*v(xtwin.xr0.qb)[0])
let start_held = start_held + (v(xtwin.xr1.q)[0] lt 0.1*v(xtwin.xr1.qb)[0])
let start_held = start_held + (v(xtwin.xr2.q)[0] lt 0.1*v(xtwin.xr2.qb)[0])
let start_held = start_held + (v(xtwin.xr3.q)[0] lt 0.1*v(xtwin.xr3.qb)[0])
let start_held = start_held + (v(xtwin.xr4.q)[0] lt 0.1*v(xtwin.xr4.qb)[0])
let start_held = start_held + (v(xtwin.xr5.q)[0] lt 0.1*v(xtwin.xr5.qb)[0])
let start_held = start_held + (v(xtwin.xr6.q)[0] lt 0.1*v(xtwin.xr6.qb)[0])
let start_held = start_held + (v(xtwin.xr7.q)[0] lt 0.1*v(xtwin.xr7.qb)[0])
let start_held = start_held + (v(xtwin.xr8.q)[0] lt 0.1*v(xtwin.xr8.qb)[0])
let start_held = start_held + (v(xtwin.xr9.q)[0] lt 0.1*v(xtwin.xr9.qb)[0])
let start_held = start_held + (v(xtwin.xr10.q)[0] lt 0.1*v(xtwin.xr10.qb)[0])
let start_held = start_held + (v(xtwin.xr11.q)[0] lt 0.1*v(xtwin.xr11.qb)[0])
let start_held = start_held + (v(xtwin.xr12.q)[0] lt 0.1*v(xtwin.xr12.qb)[0])
let start_held = start_held + (v(xtwin.xr13.q)[0] lt 0.1*v(xtwin.xr13.qb)[0])
let start_held = start_held + (v(xtwin.xr14.q)[0] lt 0.1*v(xtwin.xr14.qb)[0])
let start_held = start_held + (v(xtwin.xr15.q)[0] lt 0.1*v(xtwin.xr15.qb)[0])
let start_held = start_held + (v(xdut.xcol_xsa_q)[0] lt 0.1*v(xdut.xcol_xsa_qb)[0])
let start_held = start_held + (v(xtwin.xsa.q)[0] lt 0.1*v(xtwin.xsa.qb)[0])
if start_held ne 34
  echo "Error: model column: start state held in $&start_held of 34 cells and dout latches"
  quit 1
end

* reads (accesses 1 and 3): sae 50 % to each dout's 50 %; each dout must
* move in the read and hold the word at its end
let sense = 0
let read_errors = 0
foreach k 1 3
  let start = 2n + $k*10n
  let expected = $k eq 1 ? 1 : 0
  let sample = start + 9.8n
  meas tran firing when v(sae)=$&half rise=1 td=$&start
  meas tran settled when v(dout)=$&half cross=1 td=$&firing
  meas tran twin_settled when v(tdout)=$&half cross=1 td=$&firing
  let this = settled - firing
  let sense = this gt sense ? this : sense
  let this = twin_settled - firing
  let sense = this gt sense ? this : sense
  meas tran prior find v(dout) at=$&firing
  meas tran twin_prior find v(tdout) at=$&firing
  meas tran level find v(dout) at=$&sample
  meas tran twin_level find v(tdout) at=$&sample
  let read_errors = read_errors + ((prior gt half) eq expected) + ((twin_prior gt half) eq expected)
  let read_errors = read_errors + ((level gt half) ne expected) + ((twin_level gt half) ne expected)
end

* writes (accesses 0 and 2): wordline 50 % to the written cell's node
* crossing vdd/2; each cell must hold the other value before and the
* written one at the end; no sae in a write
let flip = 0
let write_errors = 0
foreach k 0 2
  let start = 2n + $k*10n
  let written = $k eq 0 ? 1 : 0
  let sample = start + 9.8n
  meas tran opening when v(wl15)=$&half rise=1 td=$&start
  meas tran flipped when v(xdut.xcol_xr15_q)=$&half cross=1 td=$&start
  meas tran twin_flipped when v(xtwin.xr15.q)=$&half cross=1 td=$&start
  let this = flipped - opening
  let flip = this gt flip ? this : flip
  let this = twin_flipped - opening
  let flip = this gt flip ? this : flip
  meas tran prior find v(xdut.xcol_xr15_q) at=$&start
  meas tran twin_prior find v(xtwin.xr15.q) at=$&start
  meas tran level find v(xdut.xcol_xr15_q) at=$&sample
  meas tran twin_level find v(xtwin.xr15.q) at=$&sample
  let write_errors = write_errors + ((prior gt half) eq written) + ((twin_prior gt half) eq written)
  let write_errors = write_errors + ((level gt half) ne written) + ((twin_level gt half) ne written)
  meas tran sae_top max v(sae) from=$&start to=$&sample
  let write_errors = write_errors + (sae_top gt half)
end

* every access's low phase: precharge on (PRE_B 50 % fall after the
* falling clk edge) to the later of both columns' bitlines back at 90 %
let restore = 0
let top90 = 0.9*supply
let lower = (v(bl) + v(blb) - abs(v(bl) - v(blb)))/2
let twin_lower = (v(tbl) + v(tblb) - abs(v(tbl) - v(tblb)))/2
foreach k 0 1 2 3
  let fall = 6.9n + $k*10n
  meas tran closing when v(clk)=$&half fall=1 td=$&fall
  meas tran precharging when v(pre_b)=$&half fall=1 td=$&closing
  meas tran restored when lower=$&top90 rise=1 td=$&precharging
  meas tran twin_restored when twin_lower=$&top90 rise=1 td=$&precharging
  let last = restored gt twin_restored ? restored : twin_restored
  let this = last - precharging
  let restore = this gt restore ? this : restore
end

let sae_dout_ns = sense*1e9
let wl_flip_ns = flip*1e9
let restore_ns = restore*1e9

* grid point as simulated
meas tran grid_temp find v(temp_probe) at=1n
meas tran grid_vdd find v(vdd) at=1n
print sae_dout_ns wl_flip_ns restore_ns read_errors write_errors start_held grid_temp grid_vdd
rusage all
.endc
.end

* ============================================================================
* holsram16_seq.sp: read and write sequencing of the core, one clock edge an
* access
* ============================================================================
* The controller gives ACT, high from its rising edge's flip-flops to its
* falling edge's, and WR, high through a write's cycle. This block times
* the core from them and from the replica:
*  - wlen comes through a dummy decode path, a copy of the address buffer
*    and of a predecoder gate, so that it follows the slowest address line
*    at every corner; sae ends it in a read, CLK's fall in a write (and in
*    a read whose replica has not tripped by then);
*  - the replica wordline is driven as every row is, through a predecoder
*    gate and a wordline driver, with the same load on its predecoder line;
*  - wden is high while WR and the row (wlen or the replica wordline) are,
*    so it falls only after the row has closed;
*  - precharge is on only when CLK, the replica wordline and wden are all
*    low: an interlock, not a delay.
* Kit cells take pins in the order A.. VGND VNB VPB VPWR X.

.subckt holsram16_seq CLK ACT WR SAE RWL WLEN_I PRE_B_I WDEN_I WR_I VDD VSS

* dummy decode path: ACT through a copy of the address buffer (buf_2) and
* of a predecoder's row-3 gate, ACT & CLK & not-sae. ACT rises after CLK,
* so it sets the rise; CLK's fall ends the row one gate later, where
* ACT's own fall comes later, through the controller's falling-edge
* flip-flop and its gate (doc/notes/write_row_close.md);
* EN, at the top of the stack, takes not-sae, so that sae ends a read.
Xact    ACT    VSS VSS VDD VDD act_i    sky130_fd_sc_hd__buf_2
Xsaeb   SAE    VSS VSS VDD VDD sae_b    sky130_fd_sc_hd__inv_1
Xdum    act_i CLK sae_b dum0 dum1 dum2 dum3 VDD VSS holsram16_predec
* wlen into eight NAND3 tops of the two predecoders, four of the replica's
* predecoder and the wden gate, about 35 fF
Xwlen   dum3   VSS VSS VDD VDD WLEN_I   sky130_fd_sc_hd__buf_4

* replica wordline: its predecoder line carries four NAND2 inputs, as each
* of the real ones does (one driver with both inputs, two more as load)
Xrpre   VDD VDD WLEN_I rp0 rp1 rp2 rp3 VDD VSS holsram16_predec
Xrwl    rp3 rp3 RWL  VDD VSS holsram16_wldrv
Xrld0   rp3 VSS rld0 VDD VSS holsram16_wldrv
Xrld1   rp3 VSS rld1 VDD VSS holsram16_wldrv

* write enable: (wlen or replica wordline) and WR, into 16 write drivers
Xwr     WR     VSS VSS VDD VDD WR_I     sky130_fd_sc_hd__buf_2
Xwdeng  WLEN_I RWL WR_I VSS VSS VDD VDD wden_g sky130_fd_sc_hd__o21a_1
Xwden   wden_g VSS VSS VDD VDD WDEN_I   sky130_fd_sc_hd__buf_8

* precharge interlock: PRE_B_I low (precharge on) only when CLK, the
* replica wordline and wden are all low; buf_12 into 16 precharges and the
* replica's, about 100 fF
Xpreg   CLK RWL WDEN_I VSS VSS VDD VDD pre_g sky130_fd_sc_hd__or3_2
Xpre    pre_g  VSS VSS VDD VDD PRE_B_I  sky130_fd_sc_hd__buf_12
.ends holsram16_seq

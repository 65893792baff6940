* ============================================================================
* holsram16_replica.sp: replica bitline, trip gate and sae driver
* ============================================================================
* Junction areas: W x 0.29 um of diffusion each side, perimeter 2 (W + 0.29).
* The replica column stands beside column 15, at the far end of the rows.
* Four of its sixteen cell positions read 0 on RWL, so RBL falls about four
* times as fast as the bitline of a read cell and its swing down to the trip
* point tracks the cell current at every corner. Their mean current has
* half the spread of one cell's. Fewer cells put the replica's own spread
* in the split; eight moved sae only 50 ps earlier at ss_cold, since the
* gate and driver delays, which do not track the cells, then dominate.
.include holsram16_half.sp
.include holsram16_precharge.sp

.subckt holsram16_replica RWL PRE_B WR_I SAE RBL VDD VSS

* precharge; RBLB is the unused line of the pair
Xpre  RBL RBLB PRE_B VDD holsram16_precharge

* cells that always read 0: G high holds Q low
Xc0   q0  VDD RBL RWL VDD VSS holsram16_half
Xc1   q1  VDD RBL RWL VDD VSS holsram16_half
Xc2   q2  VDD RBL RWL VDD VSS holsram16_half
Xc3   q3  VDD RBL RWL VDD VSS holsram16_half

* cell positions with the wordline at VSS: junction load and leakage only
Xd4   q4  VDD RBL VSS VDD VSS holsram16_half
Xd5   q5  VDD RBL VSS VDD VSS holsram16_half
Xd6   q6  VDD RBL VSS VDD VSS holsram16_half
Xd7   q7  VDD RBL VSS VDD VSS holsram16_half
Xd8   q8  VDD RBL VSS VDD VSS holsram16_half
Xd9   q9  VDD RBL VSS VDD VSS holsram16_half
Xd10  q10 VDD RBL VSS VDD VSS holsram16_half
Xd11  q11 VDD RBL VSS VDD VSS holsram16_half
Xd12  q12 VDD RBL VSS VDD VSS holsram16_half
Xd13  q13 VDD RBL VSS VDD VSS holsram16_half
Xd14  q14 VDD RBL VSS VDD VSS holsram16_half
Xd15  q15 VDD RBL VSS VDD VSS holsram16_half

* row load: the access gates of 16 columns of cells. A read cell has one
* access gate over a channel near 0 V and the other over one at VDD; here
* the first kind sits with drain and source at VSS and the second with
* both at VDD, so the load matches and draws no current. Drawn as cells
* with their bitlines at VDD and one node held low, the load drew a
* cell's read current 16 times over for as long as RWL was high: a
* write's whole high phase (doc/notes/replica_row_load.md). The 16 gates
* of each kind are one device of the same width (a 0.42 um finger, as
* nf=16, fails ngspice's model check with the kit's models).
XMrow0  VSS  RWL VSS  VSS sky130_fd_pr__nfet_01v8 W=6.72  L=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMrow1  VDD  RWL VDD  VSS sky130_fd_pr__nfet_01v8 W=6.72  L=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* trip gate: RBL's inverter, then NAND with not-WR_I, so that no write fires
* sae. A NOR2 of RBL and WR_I, the same logic, was slower: its series
* pull-up at ss, -40 C took TRIP to 50 % only when RBL was 12 mV from VSS.
* Wide pull-up against a minimum pull-down: the DC trip point is 0.78 V at
* ss_cold, 0.88 V at fs_cold and 0.80 V at sf_hot, so RBL swings about
* half the supply first and the inverter's own offset is a small part of it.
XMtp    TRIP  RBL  VDD  VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMtn    TRIP  RBL  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwp    WRB   WR_I VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwn    WRB   WR_I VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND2: TRIP next to the output, WRB settled long before
XMgp1   SAEB  TRIP VDD  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMgp2   SAEB  WRB  VDD  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMgn1   SAEB  TRIP gn   VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMgn2   gn    WRB  VSS  VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* sae driver, fan-out about 4: 16 local sae buffers (an inverter and a NAND
* input, about 4 fF each), 2.7 fF of wire a column and the sequencer's
* inverter, about 110 fF; the pull-up is off in standby, so 0.20 um long
* (doc/notes/standby_amplifier_leakage.md)
XMdp    SAE   SAEB VDD  VDD sky130_fd_pr__pfet_01v8 W=12.6 L=0.2  nf=2 ad=3.654 as=3.654 pd=25.78 ps=25.78
XMdn    SAE   SAEB VSS  VSS sky130_fd_pr__nfet_01v8 W=6.3  L=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
.ends holsram16_replica

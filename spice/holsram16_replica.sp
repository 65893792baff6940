* PROVISIONAL stand-in for integration only (replaced by the replica block)
.include holsram16_bitcell.sp
.include holsram16_precharge.sp
.subckt holsram16_replica RWL PRE_B WR_I SAE RBL VDD VSS
Xpre RBL RBLB PRE_B VDD holsram16_precharge
Xa0 z0 VDD RBL RWL VDD VSS holsram16_half
Xa1 z1 VDD RBL RWL VDD VSS holsram16_half
Xa2 z2 VDD RBL RWL VDD VSS holsram16_half
Xa3 z3 VDD RBL RWL VDD VSS holsram16_half
Xb0 o0 VSS RBLB RWL VDD VSS holsram16_half
Xb1 o1 VSS RBLB RWL VDD VSS holsram16_half
Xb2 o2 VSS RBLB RWL VDD VSS holsram16_half
Xb3 o3 VSS RBLB RWL VDD VSS holsram16_half
Xc4 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc5 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc6 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc7 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc8 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc9 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc10 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc11 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc12 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc13 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc14 RBL RBLB VSS VDD VSS holsram16_bitcell
Xc15 RBL RBLB VSS VDD VSS holsram16_bitcell
Xl0a la0 VSS VDD RWL VDD VSS holsram16_half
Xl0b lb0 VSS VDD RWL VDD VSS holsram16_half
Xl1a la1 VSS VDD RWL VDD VSS holsram16_half
Xl1b lb1 VSS VDD RWL VDD VSS holsram16_half
Xl2a la2 VSS VDD RWL VDD VSS holsram16_half
Xl2b lb2 VSS VDD RWL VDD VSS holsram16_half
Xl3a la3 VSS VDD RWL VDD VSS holsram16_half
Xl3b lb3 VSS VDD RWL VDD VSS holsram16_half
Xl4a la4 VSS VDD RWL VDD VSS holsram16_half
Xl4b lb4 VSS VDD RWL VDD VSS holsram16_half
Xl5a la5 VSS VDD RWL VDD VSS holsram16_half
Xl5b lb5 VSS VDD RWL VDD VSS holsram16_half
Xl6a la6 VSS VDD RWL VDD VSS holsram16_half
Xl6b lb6 VSS VDD RWL VDD VSS holsram16_half
Xl7a la7 VSS VDD RWL VDD VSS holsram16_half
Xl7b lb7 VSS VDD RWL VDD VSS holsram16_half
Xl8a la8 VSS VDD RWL VDD VSS holsram16_half
Xl8b lb8 VSS VDD RWL VDD VSS holsram16_half
Xl9a la9 VSS VDD RWL VDD VSS holsram16_half
Xl9b lb9 VSS VDD RWL VDD VSS holsram16_half
Xl10a la10 VSS VDD RWL VDD VSS holsram16_half
Xl10b lb10 VSS VDD RWL VDD VSS holsram16_half
Xl11a la11 VSS VDD RWL VDD VSS holsram16_half
Xl11b lb11 VSS VDD RWL VDD VSS holsram16_half
Xl12a la12 VSS VDD RWL VDD VSS holsram16_half
Xl12b lb12 VSS VDD RWL VDD VSS holsram16_half
Xl13a la13 VSS VDD RWL VDD VSS holsram16_half
Xl13b lb13 VSS VDD RWL VDD VSS holsram16_half
Xl14a la14 VSS VDD RWL VDD VSS holsram16_half
Xl14b lb14 VSS VDD RWL VDD VSS holsram16_half
Xl15a la15 VSS VDD RWL VDD VSS holsram16_half
Xl15b lb15 VSS VDD RWL VDD VSS holsram16_half
* trip NOR2 (RBL, WR_I)
XMp1 tn RBL VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMp2 trip WR_I tn VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMn1 trip RBL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn2 trip WR_I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp3 tb trip VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMn3 tb trip VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp4 SAE tb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
XMn4 SAE tb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
.ends holsram16_replica

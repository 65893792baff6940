* ============================================================================
* holsram16_senseamp.sp: isolated latch sense amplifier, dout latch
* ============================================================================
* Junction areas: W x 0.29 um of diffusion each side, perimeter 2 (W + 0.29).
* Latch nodes: SA follows BL, SAB follows BLB. DOUT is the cell's BL node.

.subckt holsram16_senseamp BL BLB SAE DOUT VDD VSS

* isolation, on while SAE low
XMisa   SA    SAE   BL    VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMisb   SAB   SAE   BLB   VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch: long NMOS pair sets the offset (3 sigma under 50 mV)
XMna    SA    SAB   TAIL  VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.5  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMnb    SAB   SA    TAIL  VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.5  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
* PMOS pair stays off until the nodes part, so its mismatch counts little
XMpa    SA    SAB   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMpb    SAB   SA    VDD   VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* tail: wide and short, the pair limits the current
XMtail  TAIL  SAE   VSS   VSS sky130_fd_pr__nfet_01v8 W=4.0  L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58

* node sensing inverters, high threshold: only the falling side moves them
XMpra   RA    SA    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnra   RA    SA    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMprb   RB    SAB   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnrb   RB    SAB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset gated by SAE
* A write pulls one latch node to about |Vtp| through the isolation while
* SAE is low; the gating keeps that from reaching the dout latch.
XMprs   RESB  SAE   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMprr   RESB  RA    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnrs   RESB  RA    nres  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnre   nres  SAE   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpss   SETB  SAE   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpsr   SETB  RB    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnss   SETB  RB    nset  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnse   nset  SAE   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dout latch, NAND2 pair: Q = NAND (SETB, QB), QB = NAND (RESB, Q)
XMpq1   Q     SETB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpq2   Q     QB    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnq1   Q     SETB  nq    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnq2   nq    QB    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpqb1  QB    RESB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpqb2  QB    Q     VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnqb1  QB    RESB  nqb   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnqb2  nqb   Q     VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output: a kit flip-flop input and 10 fF of wire
XMpo    DOUT  QB    VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMno    DOUT  QB    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends holsram16_senseamp

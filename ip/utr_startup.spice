* utr_startup
.subckt utr_startup VDD VSS VCORE KICK

* VCORE sense
* The sense trips near 0.6 V at every corner, below VCORE at code 0 with mismatch (0.67 V at ff 125 C).
XSP sense VCORE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, nearly off with VCORE up
XSN sense VCORE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so the trip point is flat in temperature

* sense inverter
XIP senseb sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device, no static current
XIN senseb sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick into PB
XSK KICK sense VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the mirror gate low until VCORE rises

* charge VCORE
* The trim stack and MR put about 5.5 pF of gate on VCORE, so the core copy alone charges it too slowly.
XSC VCORE senseb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; tens of uA while VCORE is low, gate at VDD after

.ends utr_startup

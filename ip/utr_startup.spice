* utr_startup
.subckt utr_startup VDD VSS VCORE KICK

* VCORE sense
* The pull-up is gated from VCORE, so it is nearly off once VCORE is up and the idle current stays under 0.2 uA.
XSP sense VCORE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, VSG at Vth with VCORE up
XSN sense VCORE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; releases at about 0.45 V, below VCORE at code 0

* kick into PB
XSK KICK sense VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the mirror gate low until VCORE rises

.ends utr_startup

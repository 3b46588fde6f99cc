* utr_startup
.subckt utr_startup VDD VSS VCORE KICK

* always-on reference
* Five regular PMOS in series with their gates at VSS set about 0.12 uA at tt. The chain is kept short
* because its channel charges like a distributed RC line, so a ten-device chain came up 2 to 3 us after
* the end of a 5 us ramp and the start-up sat released in the meantime.
XRP0 bias1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 100 um of channel, strong inversion, turns on above about 1 V
XRP1 bias2 VSS bias1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP2 bias3 VSS bias2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP3 bias4 VSS bias3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP4 bias VSS bias4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN bias bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; gm/ID 20 at 0.12 uA, one reference

* copy of the generator current
XCP sense KICK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same unit as XP4, gm/ID 8, so it carries the generator current itself

* sinks on sense
* XSS is always on and re-arms the start-up whenever the copy falls below half a reference, far under
* the code-0 current at every corner. While active, XSX adds the kick's own current plus three
* references, so the release waits until the generator carries about seven half references.
XSS sense bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drawn as half a reference, sinks about 0.65 of one
XSX sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=5.25 L=4 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 ; kick plus three references
XSW sense active sink VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, a few mV at 1 uA
XCS VSS sense VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=4.0136 pd=4.58 ps=32.32 ; 30 fF filters the copy's charging current at the first kick

* kick PB
XSK pull bias VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four references, about 0.45 uA at tt, so the buffer is biased while VCORE rises
XKW KICK active pull VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, same as XSW

* buffer sense
XIP1 active sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stronger than XIN1, so the start-up re-arms as soon as sense leaves VDD
XIN1 active sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, to limit the crowbar current near the trip point
XIP2 active_b active VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device, no static current
XIN2 active_b active VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge VCORE
XSC VCORE active_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1.3 uA at tt, half of the first charger, because a stronger one lifted VCORE 0.3 V past its working value after a re-arm

.ends utr_startup

* utr_startup
.subckt utr_startup VDD VSS VCORE KICK

* always-on reference
* Ten regular PMOS in series with their gates at VSS set about 58 nA at tt (33 to 101 nA over the
* corners). The start-up is armed by this current alone, so it holds sense low for a ramp of any speed.
XRP0 bias1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 200 um of channel, strong inversion, turns on above about 1 V
XRP1 bias2 VSS bias1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP2 bias3 VSS bias2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP3 bias4 VSS bias3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP4 bias5 VSS bias4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP5 bias6 VSS bias5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP6 bias7 VSS bias6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP7 bias8 VSS bias7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP8 bias9 VSS bias8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP9 bias VSS bias9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN bias bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; gm/ID 22 at 58 nA, short so the chain charges its gates within a 5 us ramp

* copy of the generator current
XCP sense KICK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same unit as XP4, gm/ID 8, so it carries the generator current itself

* sinks on sense
* XSS is always on and re-arms the start-up whenever the copy falls below one reference, well under
* the code-0 current at every corner. While active, XSX adds the kick's own current plus six
* references, so the release waits until the charged VCORE has lifted the generator to about seven
* references. VCORE then settles from above, which the M1 stack does much faster than the generator
* can lift it from below.
XSS sense bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; one reference, 33 to 101 nA
XSX sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; kick plus six references
XSW sense active sink VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, a few mV at 0.8 uA
XCS VSS sense VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=4.0136 pd=4.58 ps=32.32 ; 30 fF filters the copy's charging current at the first kick

* kick PB
XSK pull bias VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two references, about 0.12 uA at tt
XKW KICK active pull VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, same as XSW

* buffer sense
XIP1 active sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stronger than XIN1, so the start-up re-arms as soon as sense leaves VDD
XIN1 active sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, to limit the crowbar current near the trip point
XIP2 active_b active VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device, no static current
XIN2 active_b active VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge VCORE
XSC VCORE active_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1.3 uA at tt, half of the first charger, because a stronger one lifted VCORE 0.3 V past its working value after a re-arm

.ends utr_startup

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
XRN bias bias VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; gm/ID 22 at 58 nA

* copy of the generator current
XCP sense KICK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as XP4, gm/ID 8, saturated while sense is below about 1.5 V

* sinks on sense
* XSS is always on and re-arms the start-up whenever the copy falls below one reference. While
* active, XSX adds the kick's own current plus half a reference, so the release needs the generator
* itself to carry 1.5 references, about half of its code-0 current at ff and sf, 125 C.
XSS sense bias VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; one reference, 33 to 101 nA
XSX sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=3.75 L=8 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 ; kick plus half a reference
XSW sense active sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, under 10 mV at 0.3 uA
XCS VSS sense VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 30 fF filters the copy's charging current at the first kick

* kick PB
XSK pull bias VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two references, about 0.12 uA at tt
XKW KICK active pull VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch

* buffer sense
XIP1 active sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stronger than XIN1, so the start-up re-arms as soon as sense leaves VDD
XIN1 active sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, to limit the crowbar current near the trip point
XIP2 active_b active VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device, no static current
XIN2 active_b active VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge VCORE
XSC VCORE active_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1.3 uA at tt, half of the first charger, because a stronger one lifted VCORE 0.3 V past its working value after a re-arm

.ends utr_startup

* utr_startup
.subckt utr_startup VDD VSS VCORE KICK

* bias the start-up while active
XRP1 bias_mid active_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series for about 0.55 uA at tt while active, cut off once released
XRP2 bias active_b bias_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN bias bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror input, gm/ID 16 at 0.55 uA
XBD bias active_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the mirror once released, so the kick leaks nothing into PB

* kick PB
XSK KICK bias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two reference units, about 1.3 uA at tt

* release on the generator current
* The sink takes 0.9 reference units against a quarter copy of the mirror current. The kick accounts for
* 0.5 units of the copy, so sense rises only once MN4 itself carries about 1.6 units. The reference
* and the sink then switch off, and the copy holds sense at VDD for any generator current.
XCP sense KICK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter of the XP4 unit, gm/ID 4.6 in the kick, no idle current with sense at VDD
XSS sense bias VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 0.9 reference units, same length as XRN
XCS VSS sense VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.13 pF holds sense low while VDD ramps

* buffer sense
XIP1 active sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, to limit the crowbar current near the trip point
XIN1 active sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 active_b active VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device, no static current
XIN2 active_b active VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge VCORE
XSC VCORE active_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2.4 to 2.9 uA at tt lifts the 23 pF of MR and stack gates in about 5 us

.ends utr_startup

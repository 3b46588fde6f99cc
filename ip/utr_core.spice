* utr_core
.subckt utr_core VDD VSS PB PC VCORE NT

* copy of I
XP5 a5 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; generator mirror unit, gm/ID near 8
XC5 VCORE PC a5 VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; generator cascode unit, gm/ID near 15

* M1, four parallel strings of four series devices
* The sixteen separate instances keep the narrow-width threshold and average its mismatch by four.
* The grid has the density of one W=0.42 L=0.5 device. Its length puts the zero-TC VCORE
* at 0.900 V at three times the earlier branch current.
XM1A0 VCORE VCORE m1a1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; gm/ID 17 at 3.3 uA per square, bulk at VSS
XM1A1 m1a1 VCORE m1a2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XM1A2 m1a2 VCORE m1a3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XM1A3 m1a3 VCORE NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XM1B0 VCORE VCORE m1b1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XM1B1 m1b1 VCORE m1b2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XM1B2 m1b2 VCORE m1b3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XM1B3 m1b3 VCORE NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XM1C0 VCORE VCORE m1c1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XM1C1 m1c1 VCORE m1c2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XM1C2 m1c2 VCORE m1c3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XM1C3 m1c3 VCORE NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XM1D0 VCORE VCORE m1d1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XM1D1 m1d1 VCORE m1d2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XM1D2 m1d2 VCORE m1d3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XM1D3 m1d3 VCORE NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

.ends utr_core

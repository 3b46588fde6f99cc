* utr_ptat
.subckt utr_ptat VDD VSS VCORE PB PC VS

* mirror and low-voltage cascodes
XP3 a3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 8 at 0.53 uA, 0.2 V Vdsat, 32 um2 for a 1.8% copy error
XC3 n3 PC a3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 15, 80 mV Vdsat keeps VCORE headroom at 1.62 V
XP4 a4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as XP3
XC4 PB PC a4 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as XC3

* MN3 and MN4, 1 and 8 units of a 3x3 common centroid
XN3 n3 n3 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; gm/ID 19, moderate inversion and the long channel lift the zero-TC VCORE, 30 um2 halves the VS offset
XN4A d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; gm/ID 23 at 60 nA each, bulk at VSS so VS follows VT ln 8
XN4B d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN4C d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN4D d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN4E d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN4F d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN4G d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN4H d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* MN4 cascode
* The gate sits at VCORE, so MN4's drain no longer follows PB and VDD. Without it,
* drain-induced barrier lowering in MN4 moved VS by 2.3 mV over the supply range.
XN4K PB VCORE d4 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 24, holds MN4 drain near 0.39 V

* cascode bias
XPB bd PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same unit as XP3
XNBD bd bd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 16
XNBC PC bd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XNBD
XPC PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gm/ID 6, VSG 0.76 V leaves 30 mV over Vdsat on XP4 at ff 125 C

.ends utr_ptat

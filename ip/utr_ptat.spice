* utr_ptat
.subckt utr_ptat VDD VSS VCORE PB PC VS

* mirror and low-voltage cascodes
XP3 a3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gm/ID near 8 at 1.5 uA, three of the earlier W=4 units for three times the current
XC3 n3 PC a3 VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gm/ID near 15, keeps VCORE headroom at 1.62 V
XP4 a4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same unit as XP3
XC4 PB PC a4 VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same unit as XC3

* MN3 and MN4, 1 and 8 units of a 3x3 common centroid
XN3 n3 n3 VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; gm/ID near 19, L=3.5 puts the zero-TC VREF at 0.900 V at tt
XN4A d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; gm/ID near 23, bulk at VSS so VS follows VT ln 8
XN4B d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XN4C d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XN4D d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XN4E d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XN4F d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XN4G d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XN4H d4 n3 VS VSS sky130_fd_pr__nfet_01v8 W=15 L=3.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* MN4 cascode
* The gate sits at VCORE, so MN4's drain no longer follows PB and VDD. Without it,
* drain-induced barrier lowering in MN4 moved VS by 2.3 mV over the supply range.
XN4K PB VCORE d4 VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gm/ID near 24 at three times the earlier current

* cascode bias at a sixth of the branch current
XPB bd PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a sixth of XP3, keeps the bias under 1 uA at code 127
XNBD bd bd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID near 16
XNBC PC bd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XNBD
XPC PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; gm/ID near 5, splits the headroom between mirrors and cascodes at fs, 1.62 V, 125 C

.ends utr_ptat

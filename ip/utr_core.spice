* utr_core
.subckt utr_core VDD VSS PB PC VCORE NT

* copy of I
XP5 a5 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; generator mirror unit, gm/ID 8
XC5 VCORE PC a5 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 15, keeps 0.5 V over VCORE at 1.62 V

* M1
* Note that the narrow device runs at 13 uA per square, where its VGS intercept at 0 K is highest of the widths tried.
XM1 VCORE VCORE NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gm/ID 8.7, bulk at VSS

.ends utr_core

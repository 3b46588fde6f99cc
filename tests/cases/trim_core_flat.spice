* utr_refcore, extracted by Magic (a shortened flat fixture)
.subckt utr_refcore VDD VSS VCORE PB PC NT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
X0 net_12 VCORE VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.42 pd=4.21 as=0.58 ps=4.29 w=4 l=0.5
X1 net_13 VCORE net_12 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.42 pd=4.21 as=0.42 ps=4.21 w=4 l=0.5
X2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X3 VCORE VCORE net_20 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0441 ps=0.63 w=0.42 l=3.8
C0 VCORE VSS 2.1f
C1 NT VSS 0.8f
.ends

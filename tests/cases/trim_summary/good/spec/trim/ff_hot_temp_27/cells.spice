* The cells of bench trim
* utr_refcore, extracted by Magic
.subckt utr_refcore VDD VSS VCORE PB PC NT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
X0 xmr_mr100 VCORE xmr_mr101 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.42 pd=4.21 as=0.42 ps=4.21 w=4 l=0.5
X20 xtrim_trimb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends utr_refcore

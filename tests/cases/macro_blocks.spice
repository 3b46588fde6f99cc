* Cells of a macro bench, shortened

* utr_power
.subckt utr_power VDD VSS PD VDDA VREF
XPH VDDA PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; supply switch
XNV VREF PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends utr_power

* utr_startup, extracted by Magic
.subckt utr_startup VDD VSS VCORE KICK
X0 KICK VCORE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 KICK VSS 0.4f
.ends utr_startup

* utr_refcore, one level of blocks
.subckt utr_refcore VDD VSS VCORE PB PC NT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
xptat VDD VSS VCORE PB PC vs utr_ptat
XM1 NT VCORE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends utr_refcore

.subckt utr_ptat VDD VSS VCORE PB PC VS
XMN3 PB PB VS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=3.8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMP PC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends utr_ptat

* utr_buffer, extracted by Magic
.subckt utr_buffer VDD VSS PB PC INP INN OUT
X0 s1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 tail INN s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X2 s2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X3 VDD INP rt VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X4 OUT g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X5 s2 OUT sky130_fd_pr__cap_mim_m3_1 l=39 w=39
C0 INN s1 1.62f
C1 OUT VSS 2.2f
.ends utr_buffer

* ulutrimref, extracted by Magic (a shortened flat fixture)
.subckt ulutrimref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF PD
X0 vdda PD VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=23.2 pd=160.58 as=23.2 ps=160.58 w=80 l=0.35
X1 VREF PD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 xref_xmr_mr1 vcore VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.84 pd=8.21 as=0.84 ps=8.21 w=8 l=0.3
X3 pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X4 xbuf_tail VREF xbuf_s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X5 xbuf_s2 vcore xbuf_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X6 vdda vcore xbuf_rt VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X7 xbuf_s1 VREF xbuf_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X8 VREF xbuf_g2 vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X9 xbuf_s1 xbuf_vcn xbuf_d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.55
X10 xbuf_s2 VREF sky130_fd_pr__cap_mim_m3_1 l=39 w=39
X11 nt vcore xref_xtrim_b1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.84 pd=8.21 as=0.84 ps=8.21 w=8 l=0.3
+ m=1
X12 xbuf_nb VREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
C0 VREF xbuf_s1 2.45f
C1 VREF VSS 1.34f
C2 vcore VSS 2.1f
.ends

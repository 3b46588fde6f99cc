* utr_buffer
.subckt utr_buffer VDD VSS PB PC INP INN OUT

* NMOS bias diode
XPB ab PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; a fifth of the generator mirror unit, so the buffer takes a fifth of its current
XCB nb PC ab VDD sky130_fd_pr__pfet_01v8_lvt W=2.4 L=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; a fifth of the generator cascode unit, gm/ID 15
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 18 at 0.75 uA per square, keeps the tail saturated at 0.2 V

* cascode gate
* The diode stands on a replica of the tail driven from INP alone, so the cascode sources follow
* the input level and the pair keeps its VDS at every code and temperature. Do not tie it to the
* tail itself, because INN then reaches the cascode gates and, with s2 held to OUT by Cc above
* 1 MHz, that path is positive feedback that flattens the loop gain at -8 dB.
* XPV has no cascode: vcn rests only 0.2 to 0.4 V below VDD at 1.62 V, 125 C and code 127, and a
* copy from PB needs about 0.32 V there. Its 8 um length keeps the supply ripple that its output
* resistance lets into vcn small. Its current, like the rest of the buffer's, comes from PB.
XPV vcn PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; same as XPB, gm/ID 8
XNV vcn vcn rt VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 18 at 0.77 uA per square, VGS 0.07 V above the cascodes', pair VDS 0.09 V at tt
XMRA VDD INP rt VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 25, same density as the pair devices
XMRB VDD INP rt VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1 rt nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias unit
XNR2 rt nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, two units
XNT1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias unit
XNT2 tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, two devices a side
XM1A s1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 25 at 0.09 uA per square, weak inversion
XM1B s1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2A s2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2B s2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-gate sinks, five units a side
* They raise the cascode current to six units, so its gm is about six times the pair's. This keeps
* the zero at gm/Cc and the pole pair of the compensation loop well above the unity-gain frequency.
XNS1A s1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias unit
XNS1B s1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1C s1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1D s1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1E s1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2A s2 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2B s2 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2C s2 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2D s2 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2E s2 nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes
* Each cascode is four W=6 units, interdigitated with the other's in one row.
XMC1A d1 vcn s1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gm/ID 25 at 0.09 uA per square, 56 uS a side, wide and short for a low VGS, so vcn fits under XPV
XMC1B d1 vcn s1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC1C d1 vcn s1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC1D d1 vcn s1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC2A g2 vcn s2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as XMC1
XMC2B g2 vcn s2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC2C g2 vcn s2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC2D g2 vcn s2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.55 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror load
XP3A d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 10 at 0.56 uA per square, gm/gds 130
XP3B d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4A g2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4B g2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
XP6A OUT g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; density of the load, so g2 rests at d1 and the systematic offset stays under 0.6 mV
XP6B OUT g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6C OUT g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7A OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nine bias units, 3.4 uA at tt
XN7B OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7C OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7D OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7E OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7F OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7G OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7H OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7I OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation into the cascode source
XCC s2 OUT sky130_fd_pr__cap_mim_m3_1 w=39 l=39 ; 3 pF, gm1/Cc near 0.5 MHz, bottom plate on OUT

.ends utr_buffer

* utr_buffer
.subckt utr_buffer VDD VSS PB PC INP INN OUT

* NMOS bias diode
XPB ab PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; generator mirror unit, gm/ID 8
XCB nb PC ab VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 15, same as the generator's cascode
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 17 at 1.06 uA per square, 0.1 V Vdsat leaves the tail saturated at 0.2 V

* cascode gate
* The diode stands on the tail node, so the cascode sources track the input level and the pair keeps about 0.2 V of VDS from -40 to 125 C.
XPV av PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; generator mirror unit
XCV vcn PC av VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; generator cascode unit
XNV vcn vcn tail VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gm/ID 6 at 10 uA per square, VGS 0.2 V above the cascodes'

* tail, three units less the cascode-gate unit
XNT1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias unit
XNT2 tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT3 tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, two devices a side
XM1A s1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 23 at 0.27 uA, weak inversion
XM1B s1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2A s2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2B s2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-gate sinks, five units a side
* These lift the cascode current to 3.2 uA, so its gm is 4.6 times the pair's and the zero at gm/Cc stays well above the unity-gain frequency.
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
XMC1 d1 vcn s1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 18 at 0.8 uA per square
XMC2 g2 vcn s2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as XMC1

* mirror load
XP3A d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 10 at 0.8 uA per square, short to keep the gate node light
XP3B d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4A g2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4B g2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
XP6A OUT g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; density of the load, so g2 rests at d1 and the systematic offset is small
XP6B OUT g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6C OUT g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7A OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nine bias units, 4.8 uA
XN7B OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7C OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7D OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7E OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7F OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7G OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7H OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7I OUT nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation into the cascode source
XCC s2 OUT sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 2.9 pF, unity-gain frequency gm1/Cc near 0.7 MHz, bottom plate on OUT

.ends utr_buffer

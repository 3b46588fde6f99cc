UluTrimRef triode unit, threshold and resistance against gate drive
* Each candidate unit has its own drain source at 10 mV. The resistance is given per unit and as a
* ratio to the W=4 L=0.5 unit, and the threshold is the model's at VDS = 10 mV.

* candidate units, u6b is W=8 L=0.3
Vd4 d4 0 0.01
Vd8 d8 0 0.01
Vd6 d6 0 0.01
Vd8b d8b 0 0.01
Vd6b d6b 0 0.01
Vg g 0 0.8
Xu4 d4 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=0.84 as=0.84 pd=8.42 ps=8.42
Xu8 d8 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 nf=1 ad=1.68 as=1.68 pd=16.42 ps=16.42
Xu6 d6 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.26 as=1.26 pd=12.42 ps=12.42
Xu8b d8b g 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=1 ad=1.68 as=1.68 pd=16.42 ps=16.42
Xu6b d6b g 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=1.68 as=1.68 pd=16.42 ps=16.42

.control
set num_threads=1
save all @m.xu4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xu8.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xu6.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xu8b.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xu6b.msky130_fd_pr__nfet_01v8_lvt[vth]

* thresholds at VG = 0.8 V
op
echo "vth_w4_l0.5_v = $&@m.xu4.msky130_fd_pr__nfet_01v8_lvt[vth]"
echo "vth_w8_l0.25_v = $&@m.xu8.msky130_fd_pr__nfet_01v8_lvt[vth]"
echo "vth_w6_l0.35_v = $&@m.xu6.msky130_fd_pr__nfet_01v8_lvt[vth]"
echo "vth_w8_l0.35_v = $&@m.xu8b.msky130_fd_pr__nfet_01v8_lvt[vth]"
echo "vth_w8_l0.3_v = $&@m.xu6b.msky130_fd_pr__nfet_01v8_lvt[vth]"

* resistance against gate drive
dc Vg 0.5 1.2 0.1
let r4 = 0.01 / -i(Vd4) / 1e3
let ratio8 = -i(Vd8) / -i(Vd4)
let ratio6 = -i(Vd6) / -i(Vd4)
let ratio8b = -i(Vd8b) / -i(Vd4)
let ratio6b = -i(Vd6b) / -i(Vd4)
print v(g) r4 ratio8 ratio6 ratio8b ratio6b
.endc
.end

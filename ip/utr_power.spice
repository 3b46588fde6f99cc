* utr_power
.subckt utr_power VDD VSS PD VDDA VREF

* supply switch
* hvt keeps the off current at 0.17 nA at ff, 1.98 V, 125 C, where an lvt switch of the same size
* leaks 12 uA. The drop on at 15 uA is under 10 mV, because the gate sees the whole supply.
XPH VDDA PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 0.4 kohm on

* rail and output held low
* Discharging the rail resets the start-up latch, so every release of PD starts like a power-up.
XNR VDDA PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few nA off at 125 C
XNV VREF PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same, on VREF

.ends utr_power

* utr_power
.subckt utr_power VDD VSS PD VDDA VREF

* supply switch
* hvt keeps the off current under a nanoampere at ff, 1.98 V, 125 C, where an lvt switch leaks
* microamps. The drop on at 15 uA is a few mV, because the gate sees the whole supply. In a dip
* of the supply to 0.8 V the gate sees only 0.8 V, near the hvt threshold: a W=20 switch then
* left the rail at 0.56 V at sf, 125 C, and the generator fell so far that VREF took 50 us to
* come back. W=80 holds the rail at 0.72 V there.
* It is drawn as eight fingers of 10 um on one diffusion with VDD at both ends, and ad, as, pd and
* ps are the sums of Magic's values for the fingers. Each finger gets half of a shared strip, so the
* drain has little edge toward the field oxide and leaks far less than one wide strip would.
XPH VDDA PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=80 L=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; about 0.1 kohm on

* rail and output held low
* Discharging the rail empties the start-up's nodes, so every release of PD starts like a power-up.
XNR VDDA PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few nA off at 125 C
XNV VREF PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same, on VREF

.ends utr_power

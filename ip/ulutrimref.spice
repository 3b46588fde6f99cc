* ulutrimref
.subckt ulutrimref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF PD
xpower VDD VSS PD vdda VREF utr_power
xref vdda VSS vcore pb pc nt TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 utr_refcore
xstart vdda VSS vcore pb utr_startup
xbuf vdda VSS pb pc vcore VREF VREF utr_buffer
xwire vcore pb pc VREF VSS utr_wireload
.ends ulutrimref

* utr_wireload
* Estimated loads of the routing between the blocks until the macro is extracted as a whole.
* NT stays inside the drawn utr_refcore, whose extraction carries its wiring.
.subckt utr_wireload VCORE PB PC VREF VSS
cwire_vcore VCORE VSS 40f
cwire_pb PB VSS 30f
cwire_pc PC VSS 30f
cwire_vref VREF VSS 30f
.ends utr_wireload

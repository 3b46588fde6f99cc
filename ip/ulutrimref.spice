* ulutrimref
.subckt ulutrimref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF
xref VDD VSS vcore pb pc nt TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 utr_refcore
xstart VDD VSS vcore pb utr_startup
xbuf VDD VSS pb pc vcore VREF VREF utr_buffer

* estimated wire loads
* These stand for the routing between the blocks until the macro is extracted as a whole.
cwire_vcore vcore VSS 40f
cwire_pb pb VSS 30f
cwire_pc pc VSS 30f
cwire_nt nt VSS 20f
cwire_vref VREF VSS 30f
.ends ulutrimref

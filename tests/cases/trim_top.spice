* behavioural stand-in top level
.subckt ulutrimref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF PD
xref VDD VSS vcore pb pc nt TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 utr_refcore
xstart VDD VSS vcore pb utr_startup
xbuf VDD VSS pb pc vcore VREF VREF utr_buffer
.ends ulutrimref

* ulutrimref
.subckt ulutrimref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF PD
xpower VDD VSS PD vdda VREF utr_power
xref vdda VSS vcore pb pc nt TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 utr_refcore
xstart vdda VSS vcore pb utr_startup
xbuf vdda VSS pb pc vcore VREF VREF utr_buffer
.ends ulutrimref

* behavioural stand-in top level
.subckt ulutrimref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF
xref VDD VSS vcore utr_refcore
xtrim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 vcore vtrim utr_trim
xbuf VDD VSS vtrim VREF utr_buffer
.ends ulutrimref

* utr_refcore
.subckt utr_refcore VDD VSS VCORE PB PC NT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
xptat VDD VSS VCORE PB PC vs utr_ptat
xmr VCORE vs VSS VSS utr_mr
xcore VDD VSS PB PC VCORE NT utr_core
xtrim VDD VSS VSS VCORE NT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 utr_trim
.ends utr_refcore

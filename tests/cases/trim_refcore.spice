* behavioural stand-in reference core
.subckt utr_refcore vdd vss vcore
xstart vdd vss start utr_startup
xptat vdd vss start bias utr_ptat
xcore vdd vss bias vcore utr_core
.ends utr_refcore

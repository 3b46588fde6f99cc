* behavioural stand-in leaf cells

* start-up
* standin_start selects none (0), a capacitive kick on the supply ramp (1) or a DC start current (2).
.subckt utr_startup VDD VSS VCORE KICK
ckick VDD KICK {standin_start > 0 ? 0.2p : 1a}
bstart VSS KICK i = ({standin_start > 1 ? 1 : 0}) * 0.5u * (1 - tanh((v(KICK, VSS) - 0.012) / 0.002))
.ends utr_startup

* flat reference core with the trim folded in
* The loop has a working point near 59 mV and a stable dead state at 0 V, and it needs a kick
* above 10 mV on PB to start. NT carries twice the loop voltage, as VNT follows the current.
.subckt utr_refcore VDD VSS VCORE PB PC NT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
rstart PB vs 1k
cvs vs VSS 1p
bloop VSS vs i = 20m * v(vs, VSS) * (v(vs, VSS) - 0.01) * (0.06 * (temper + 273.15) / 300.15 - v(vs, VSS))
+ - 1u * v(vs, VSS)
bnt NT VSS v = 2 * v(vs, VSS)
rpc PC VSS 1meg
bcode code VSS v = (1 * (v(TRIM0, VSS) > 0.5 * v(VDD, VSS)) + 2 * (v(TRIM1, VSS) > 0.5 * v(VDD, VSS))
+ + 4 * (v(TRIM2, VSS) > 0.5 * v(VDD, VSS)) + 8 * (v(TRIM3, VSS) > 0.5 * v(VDD, VSS))
+ + 16 * (v(TRIM4, VSS) > 0.5 * v(VDD, VSS)) + 32 * (v(TRIM5, VSS) > 0.5 * v(VDD, VSS))
+ + 64 * (v(TRIM6, VSS) > 0.5 * v(VDD, VSS)))
bcore VCORE VSS v = 0.4 + 8.33 * v(vs, VSS) - 1.62m * (temper - 27) - 3u * (temper - 27)^2
+ + 2m * (v(VDD, VSS) - 1.8) + 1.6m * (v(code, VSS) - 64)
.ends utr_refcore

* output buffer
.subckt utr_buffer VDD VSS PB PC INP INN OUT
ebuf drive VSS INP VSS 1
rout drive OUT 100
.ends utr_buffer

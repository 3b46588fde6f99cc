* behavioural stand-in leaf cells

* start-up
* standin_start selects none (0), a capacitive kick on the supply ramp (1) or a DC start current (2).
.subckt utr_startup vdd vss start
ckick vdd start {standin_start > 0 ? 0.2p : 1a}
bstart vss start i = ({standin_start > 1 ? 1 : 0}) * 0.5u * (1 - tanh((v(start, vss) - 0.012) / 0.002))
.ends utr_startup

* self-biased generator
* The loop has a working point near 59 mV and a stable dead state at 0 V, and it needs a kick
* above 10 mV to start.
.subckt utr_ptat vdd vss start bias
rstart start vs 1k
cvs vs vss 1p
bloop vss vs i = 20m * v(vs, vss) * (v(vs, vss) - 0.01) * (0.06 * (temper + 273.15) / 300.15 - v(vs, vss))
+ - 1u * v(vs, vss)
ebias bias vss vs vss 1
.ends utr_ptat

* reference core
.subckt utr_core vdd vss bias vcore
bcore vcore vss v = 0.4 + 8.33 * v(bias, vss) - 1.62m * (temper - 27) - 3u * (temper - 27)^2 + 2m * (v(vdd, vss) - 1.8)
.ends utr_core

* trim DAC
.subckt utr_trim vdd vss t0 t1 t2 t3 t4 t5 t6 vcore vtrim
bcode code vss v = (1 * (v(t0, vss) > 0.5 * v(vdd, vss)) + 2 * (v(t1, vss) > 0.5 * v(vdd, vss))
+ + 4 * (v(t2, vss) > 0.5 * v(vdd, vss)) + 8 * (v(t3, vss) > 0.5 * v(vdd, vss))
+ + 16 * (v(t4, vss) > 0.5 * v(vdd, vss)) + 32 * (v(t5, vss) > 0.5 * v(vdd, vss))
+ + 64 * (v(t6, vss) > 0.5 * v(vdd, vss)))
btrim vtrim vss v = v(vcore, vss) + 1.6m * (v(code, vss) - 64)
.ends utr_trim

* output buffer
.subckt utr_buffer vdd vss in out
ebuf drive vss in vss 1
rout drive out 100
.ends utr_buffer

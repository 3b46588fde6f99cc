UluTrimRef drawn start-up after a supply ramp into 100 pF
.include ip/ulutrimref.spice
.include ip/utr_power.spice
.include ip/utr_refcore.spice
.include ip/utr_ptat.spice
.include ip/utr_mr.spice
.include ip/utr_core.spice
.include ip/utr_trim.spice
.include ip/utr_buffer.spice
.include benches/working_state.inc
.param code=64
.param powered=0
.param ramp=5u

* supply ramp and load
Vsup vsrc 0 pwl(0 {vdd*powered} {ramp} {vdd})
Rsup vsrc vdd 1
Cload vref 0 100p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1
save v(vref) v(xdut.vcore) v(xdut.nt) v(state)

* working point with the supply at its final value
alterparam powered=1
reset
op
let nt_dc = v(xdut.nt)
let vcore_dc = v(xdut.vcore)
print nt_dc vcore_dc
if v(state) lt 0.5
  echo "startupcell: the operating point has no working generator, no figure"
  quit 1
end
let vref_op = v(vref)
set nt_ref = "$&nt_dc"
set vref_ref = "$&vref_op"

* power-up transient
alterparam powered=0
reset
save v(vref) v(xdut.vcore) v(xdut.nt) v(state)
tran 20n 150u 0 100n uic
meas tran final avg v(vref) from=130u to=150u
meas tran nt_end avg v(xdut.nt) from=130u to=150u
meas tran state_end min v(state) from=130u to=150u
let ratio = nt_end / $nt_ref
print final nt_end ratio

* settle against the working point
* The band is centred on the operating point, not on the end of the run, so a start-up that never
* reaches the working state reads the full 150 us.
let vref_dc = $vref_ref
let outside = abs(v(vref) - vref_dc) gt (0.01 * vref_dc)
let settle = vecmax(time * outside) * 1e6
let started = 0
let started = (abs(final - vref_dc) lt (0.01 * vref_dc)) and (ratio gt 0.7) and (ratio lt 1.3) and (state_end gt 0.5)
if started eq 0
  echo "startupcell: VREF or the generator current did not reach its working value within the run"
  let settle = 150
end
echo "final_v = $&final"
echo "nt_ratio = $&ratio"
echo "settle_us = $&settle"
.endc
.end

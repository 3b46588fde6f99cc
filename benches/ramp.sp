UluTrimRef start-up on a 1 ms supply ramp into 100 pF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=0
.param powered=0
.param ramp=1m
.csparam ramp_end = {ramp}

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
save v(vref) v(xdut.nt) v(state)

* working point at the final supply
alterparam powered=1
reset
op
let nt_dc = v(xdut.nt)
let vref_op = v(vref)
print nt_dc vref_op
if v(state) lt 0.5
  echo "ramp: the operating point has no working generator, no figure"
  quit 1
end
set nt_ref = "$&nt_dc"
set vref_ref = "$&vref_op"

* slow ramp
alterparam powered=0
reset
save v(vref) v(xdut.nt) v(state)
let stop_time = ramp_end + 150u
let window_start = ramp_end + 100u
let window_end = ramp_end + 149u
set ramp_len = "$&ramp_end"
set stop = "$&stop_time"
set window = "from=$&window_start to=$&window_end"
tran 1u $stop 0 2u uic
meas tran final avg v(vref) $window
meas tran nt_end avg v(xdut.nt) $window
meas tran state_end min v(state) $window
let ratio = nt_end / $nt_ref
print final nt_end ratio

* settle from the end of the ramp
* A reference that never starts stays outside the band to the last point and reads the whole 150 us.
let vref_dc = $vref_ref
let outside = abs(v(vref) - vref_dc) gt (0.01 * vref_dc)
let late = (vecmax(time * outside) - $ramp_len) * 1e6
let settle = abs(late * (late gt 0))
let started = (abs(final - vref_dc) lt (0.01 * vref_dc)) and (ratio gt 0.7) and (ratio lt 1.3) and (state_end gt 0.5)
if started eq 0
  echo "ramp: VREF or the generator current did not reach its working value within the run"
  let settle = 150
end
echo "final_v = $&final"
echo "nt_ratio = $&ratio"
echo "settle_us = $&settle"
.endc
.end

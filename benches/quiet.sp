UluTrimRef VREF at rest with the start-up armed, 100 pF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=0

* steady supply and load
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 100p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1
save v(vref) v(xdut.nt) v(state) v(vdd) v(xdut.xstart_active)

* working point
op
let nt_dc = v(xdut.nt)
let vref_op = v(vref)
print nt_dc vref_op
if v(state) lt 0.5
  echo "quiet: the operating point has no working generator, no figure"
  quit 1
end

* 200 us from the working point
* A start-up that fires at the working point kicks PB and lifts VCORE, which shows on VREF.
tran 0.5u 200u 0 0.5u
meas tran vref_max max v(vref)
meas tran vref_min min v(vref)
meas tran state_min min v(state)
meas tran active_max max v(xdut.xstart_active)
meas tran supply_min min v(vdd)
let ripple = (vref_max - vref_min) * 1e3
if state_min lt 0.5
  echo "quiet: the generator left its working state during the run"
  let ripple = 1000
end

* a start-up held active is steady too, so its enable is checked directly
* The net active is labelled in the drawn cell, so the probe reaches the extracted start-up as well.
if active_max gt (0.5 * supply_min)
  echo "quiet: the start-up is active at the working point"
  let ripple = 1000
end
echo "vref_pp_mv = $&ripple"
.endc
.end

UluTrimRef power-down current and restart into 100 pF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64
.param down=1

* supply and load
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 100p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref

* power-down pin, released at 10 us with a 10 ns edge
Vpd pdsrc 0 pwl(0 {vdd*down} 10u {vdd*down} 10.01u 0)
Rpd pdsrc pd 1k

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1

* working point with PD low
alterparam down=0
reset
op
let nt_dc = v(xdut.nt)
let vref_op = v(vref)
print nt_dc vref_op
if v(state) lt 0.5
  echo "powerdown: the operating point with PD low has no working generator, no figure"
  quit 1
end
set nt_ref = "$&nt_dc"
set vref_ref = "$&vref_op"

* supply current and VREF with PD high
* The supply source delivers the macro's whole VDD current, because the pin drivers only sense VDD.
alterparam down=1
reset
op
let idd_pd = -i(vsup) * 1e9
let vref_pd = abs(v(vref)) * 1e3
let rail_pd = v(xdut.vdda)
print idd_pd vref_pd rail_pd
if rail_pd gt 0.1
  echo "powerdown: the switched supply is not discharged with PD high, no figure"
  quit 1
end
echo "idd_pd_na = $&idd_pd"
echo "vref_pd_mv = $&vref_pd"

* restart from power-down
save v(vref) v(xdut.nt) v(state) v(pd)
tran 20n 90u 0 100n
meas tran final avg v(vref) from=70u to=90u
meas tran nt_end avg v(xdut.nt) from=70u to=90u
meas tran state_end min v(state) from=70u to=90u
let ratio = nt_end / $nt_ref
print final nt_end ratio

* settle against the working state, from the release of PD
let vref_dc = $vref_ref
let outside = abs(v(vref) - vref_dc) gt (0.01 * vref_dc)
let restart = (vecmax(time * outside) - 10u) * 1e6
let started = 0
let started = (abs(final - vref_dc) lt (0.01 * vref_dc)) and (ratio gt 0.7) and (ratio lt 1.3) and (state_end gt 0.5)
if started eq 0
  echo "powerdown: VREF or the generator current did not reach its working value after the release"
  let restart = 80
end
echo "restart_us = $&restart"
.endc
.end

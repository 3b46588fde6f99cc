UluTrimRef supply current after power-up
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64
.param powered=0

* supply ramp and load
Vsup vsrc 0 pwl(0 {vdd*powered} 5u {vdd})
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1
save v(vref) v(xdut.vcore) v(xdut.nt) v(state) i(Vsup)

* generator current at the operating point, seen as VNT
alterparam powered=1
reset
op
let nt_dc = v(xdut.nt)
let vcore_dc = v(xdut.vcore)
if v(state) lt 0.5
  echo "idd: the operating point has no working generator, no figure"
  quit 1
end
set nt_ref = "$&nt_dc"
let vref_op = v(vref)
set vref_ref = "$&vref_op"

* power-up, then average over a settled window
* The current is taken from a transient because a self-biased loop can sit anywhere in a failed operating point.
alterparam powered=0
reset
save v(vref) v(xdut.vcore) v(xdut.nt) v(state) i(Vsup)
tran 20n 100u 0 100n uic
meas tran vref_end avg v(vref) from=80u to=100u
meas tran nt_end avg v(xdut.nt) from=80u to=100u
meas tran state_end min v(state) from=80u to=100u
meas tran isup avg i(Vsup) from=80u to=100u
let ratio = nt_end / $nt_ref
let started = 0
let started = (abs(vref_end - $vref_ref) lt (0.01 * $vref_ref)) and (ratio gt 0.7) and (ratio lt 1.3) and (state_end gt 0.5)
if started eq 0
  echo "idd: the circuit is not in its working state, no figure"
  quit 1
end
let idd = -isup * 1e6
echo "vref_v = $&vref_end"
echo "nt_ratio = $&ratio"
echo "idd_ua = $&idd"
.endc
.end

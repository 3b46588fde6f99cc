UluTrimRef recovery from 20 us supply dips to 0 V and 0.8 V into 100 pF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=0
.param low=0

* supply with one dip, 5 us edges, back at 40 us
Vsup vsrc 0 pwl(0 {vdd} 10u {vdd} 15u {low} 35u {low} 40u {vdd})
Rsup vsrc vdd 1
Cload vref 0 100p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1
save v(vref) v(xdut.nt) v(state)

* working point, where every dip starts and must return
op
let nt_dc = v(xdut.nt)
let vref_op = v(vref)
print nt_dc vref_op
if v(state) lt 0.5
  echo "dip: the operating point has no working generator, no figure"
  quit 1
end
set nt_ref = "$&nt_dc"
set vref_ref = "$&vref_op"

* dip to each level from the working point
* A reference that does not come back stays outside the band to the last point and reads the 110 us
* left after the supply's return.
foreach level 0 0.8
  alterparam low = $level
  reset
  save v(vref) v(xdut.nt) v(state)
  tran 0.2u 150u 0 0.2u
  meas tran final avg v(vref) from=130u to=150u
  meas tran nt_end avg v(xdut.nt) from=130u to=150u
  meas tran state_end min v(state) from=130u to=150u
  let ratio = nt_end / $nt_ref
  let outside = abs(v(vref) - $vref_ref) gt (0.01 * $vref_ref)
  let late = vecmax(time * outside) * 1e6 - 40
  let recover = abs(late * (late gt 0))
  let back = (abs(final - $vref_ref) lt (0.01 * $vref_ref)) and (ratio gt 0.7) and (ratio lt 1.3) and (state_end gt 0.5)
  if back eq 0
    echo "dip: after the dip to $level V, VREF or the generator current did not return within the run"
    let recover = 110
  end
  echo "dip to $level V: final $&final V, generator ratio $&ratio"
  if $level eq 0
    echo "recover_0v_us = $&recover"
    set recover_0v = "$&recover"
  else
    echo "recover_0v8_us = $&recover"
    set recover_0v8 = "$&recover"
  end
end

* worse of the two
let worst = $recover_0v + ($recover_0v8 - $recover_0v) * ($recover_0v8 gt $recover_0v)
echo "recover_us = $&worst"
.endc
.end

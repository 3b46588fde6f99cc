UluTrimRef response to a supply step
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64

* step of 100 mV above the supply
* Run it with vdd=1.8, so every corner sees the same step from 1.8 to 1.9 V inside the supply range.
.param vlow={vdd}
.param vhigh={vdd+0.1}

* supply step and load
Vsup vsrc 0 pwl(0 {vlow} 20u {vlow} 20.01u {vhigh} 120u {vhigh} 120.01u {vlow})
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.vcore) v(xdut.nt) v(state)

* refuse a dead generator
op
let vref_op = v(vref)
print vref_op
if v(state) lt 0.5
  echo "supplystep: the operating point has no working generator, no figure"
  quit 1
end
set vref_ref = "$&vref_op"

* steps into 10 and 100 pF
foreach load 10 100
  alter Cload = {$load}p
  tran 10n 220u 0 200n
  meas tran vstart find v(vref) at=0
  meas tran state_min min v(state)
  meas tran vbefore avg v(vref) from=10u to=20u
  meas tran vafter_up avg v(vref) from=110u to=120u
  meas tran vafter_down avg v(vref) from=210u to=220u
  meas tran up_max max v(vref) from=20u to=120u
  meas tran up_min min v(vref) from=20u to=120u
  meas tran down_max max v(vref) from=120u to=220u
  meas tran down_min min v(vref) from=120u to=220u
  let started = 0
  let started = (abs(vstart - $vref_ref) lt 1e-4) and (abs(vbefore - $vref_ref) lt 1e-4) and (state_min gt 0.5)
  if started eq 0
    echo "supplystep: the transient into $load pF did not start from the working operating point, no figure"
    quit 1
  end

  * peak deviation from the level before each edge
  let up_peak = max(abs(up_max - vbefore), abs(up_min - vbefore)) * 1e3
  let down_peak = max(abs(down_max - vafter_up), abs(down_min - vafter_up)) * 1e3

  * last time outside 1 mV of the level at the end of each window
  let out_up = (time gt 20u) and (time lt 120u) and (abs(v(vref) - vafter_up) gt 1m)
  let out_down = (time gt 120u) and (abs(v(vref) - vafter_down) gt 1m)
  let up_last = vecmax(time * out_up)
  let down_last = vecmax(time * out_down)
  let late = 0
  let late = (up_last gt 110u) or (down_last gt 210u)
  if late
    echo "supplystep: VREF into $load pF is not back within 1 mV before the end of its window, no figure"
    quit 1
  end
  let up_settle = max(up_last - 20u, 0) * 1e6
  let down_settle = max(down_last - 120u, 0) * 1e6
  echo "up_peak_{$load}p_mv = $&up_peak"
  echo "down_peak_{$load}p_mv = $&down_peak"
  echo "up_settle_{$load}p_us = $&up_settle"
  echo "down_settle_{$load}p_us = $&down_settle"
end
.endc
.end

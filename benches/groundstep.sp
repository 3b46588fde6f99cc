UluTrimRef response to a ground step
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64

* step of 100 mV on the macro's ground
* Run it with vdd=1.8, so the macro's own supply falls from 1.8 to 1.7 V during the step, inside the supply range.
.param vlow=0
.param vhigh=0.1

* supply, ground bounce and local load
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Vgnd gsrc 0 pwl(0 {vlow} 20u {vlow} 20.01u {vhigh} 120u {vhigh} 120.01u {vlow})
Rgnd gsrc vss 1
Cload vref vss 10p
Xdut vdd vss t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd vss 1k

* pins from a register on the macro's rails
* The pins are driven between VDD and the macro's VSS, not the bench ground, because the logic that
* holds the code sits beside the macro and bounces with it.
Ek0 k0 vss vdd vss {floor(code/1)-2*floor(code/2)}
Ek1 k1 vss vdd vss {floor(code/2)-2*floor(code/4)}
Ek2 k2 vss vdd vss {floor(code/4)-2*floor(code/8)}
Ek3 k3 vss vdd vss {floor(code/8)-2*floor(code/16)}
Ek4 k4 vss vdd vss {floor(code/16)-2*floor(code/32)}
Ek5 k5 vss vdd vss {floor(code/32)-2*floor(code/64)}
Ek6 k6 vss vdd vss {floor(code/64)-2*floor(code/128)}
Rk0 k0 t0 1k
Rk1 k1 t1 1k
Rk2 k2 t2 1k
Rk3 k3 t3 1k
Rk4 k4 t4 1k
Rk5 k5 t5 1k
Rk6 k6 t6 1k

.control
set num_threads=1
save v(vref) v(vss) v(vdd) v(xdut.vcore) v(xdut.nt) v(state)

* refuse a dead generator
op
let vref_op = v(vref) - v(vss)
let vref_bench_op = v(vref)
print vref_op vref_bench_op
if v(state) lt 0.5
  echo "groundstep: the operating point has no working generator, no figure"
  quit 1
end
set vref_ref = "$&vref_op"
set vref_bench_ref = "$&vref_bench_op"

* steps into 10 and 100 pF
foreach load 10 100
  alter Cload = {$load}p
  tran 10n 220u 0 200n
  let vlocal = v(vref) - v(vss)
  meas tran vstart find vlocal at=0
  meas tran vstart_bench find v(vref) at=0
  meas tran state_min min v(state)
  meas tran vbefore avg vlocal from=10u to=20u
  meas tran vafter_up avg vlocal from=110u to=120u
  meas tran vafter_down avg vlocal from=210u to=220u
  meas tran up_max max vlocal from=20u to=120u
  meas tran up_min min vlocal from=20u to=120u
  meas tran down_max max vlocal from=120u to=220u
  meas tran down_min min vlocal from=120u to=220u
  meas tran vbefore_bench avg v(vref) from=10u to=20u
  meas tran vafter_up_bench avg v(vref) from=110u to=120u
  meas tran vafter_down_bench avg v(vref) from=210u to=220u
  meas tran up_max_bench max v(vref) from=20u to=120u
  meas tran up_min_bench min v(vref) from=20u to=120u
  meas tran down_max_bench max v(vref) from=120u to=220u
  meas tran down_min_bench min v(vref) from=120u to=220u
  let started = 0
  let started = (abs(vstart - $vref_ref) lt 1e-4) and (abs(vbefore - $vref_ref) lt 1e-4) and (abs(vstart_bench - $vref_bench_ref) lt 1e-4) and (state_min gt 0.5)
  if started eq 0
    echo "groundstep: the transient into $load pF did not start from the working operating point, no figure"
    quit 1
  end

  * peak deviation from the level before each edge
  let up_peak = max(abs(up_max - vbefore), abs(up_min - vbefore)) * 1e3
  let down_peak = max(abs(down_max - vafter_up), abs(down_min - vafter_up)) * 1e3

  * last time outside 1 mV of the level at the end of each window
  let out_up = (time gt 20u) and (time lt 120u) and (abs(vlocal - vafter_up) gt 1m)
  let out_down = (time gt 120u) and (abs(vlocal - vafter_down) gt 1m)
  let up_last = vecmax(time * out_up)
  let down_last = vecmax(time * out_down)
  let late = 0
  let late = (up_last gt 110u) or (down_last gt 210u)
  if late
    echo "groundstep: VREF into $load pF is not back within 1 mV before the end of its window, no figure"
    quit 1
  end
  let up_settle = max(up_last - 20u, 0) * 1e6
  let down_settle = max(down_last - 120u, 0) * 1e6

  * VREF against the bench ground
  * Its settling is that of VREF against VSS, because VSS follows the source within microvolts, so only
  * the peak and the settled shift are printed.
  let up_peak_bench = max(abs(up_max_bench - vbefore_bench), abs(up_min_bench - vbefore_bench)) * 1e3
  let down_peak_bench = max(abs(down_max_bench - vafter_up_bench), abs(down_min_bench - vafter_up_bench)) * 1e3
  let shift_bench = (vafter_up_bench - vbefore_bench) * 1e3

  echo "up_peak_{$load}p_mv = $&up_peak"
  echo "down_peak_{$load}p_mv = $&down_peak"
  echo "up_settle_{$load}p_us = $&up_settle"
  echo "down_settle_{$load}p_us = $&down_settle"
  echo "up_peak_bench_{$load}p_mv = $&up_peak_bench"
  echo "down_peak_bench_{$load}p_mv = $&down_peak_bench"
  echo "shift_bench_{$load}p_mv = $&shift_bench"
end
.endc
.end

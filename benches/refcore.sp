UluTrimRef reference core over temperature at five codes
.include ip/ulutrimref.spice
.include benches/working_state.inc

* supply and load
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
Ek0 k0 0 vdd 0 0
Ek1 k1 0 vdd 0 0
Ek2 k2 0 vdd 0 0
Ek3 k3 0 vdd 0 0
Ek4 k4 0 vdd 0 0
Ek5 k5 0 vdd 0 0
Ek6 k6 0 vdd 0 0
Rk0 k0 t0 1k
Rk1 k1 t1 1k
Rk2 k2 t2 1k
Rk3 k3 t3 1k
Rk4 k4 t4 1k
Rk5 k5 t5 1k
Rk6 k6 t6 1k

* Each code needs VREF at the two ends of the range and at 27 C only, so each is its own operating
* point. Going straight to gmin stepping skips a first Newton attempt that always fails here.
.option noopiter

.control
set num_threads=1
save v(vref) v(xdut.vcore) v(xdut.nt) v(state)

* code 0
alter Ek0 gain=0
alter Ek1 gain=0
alter Ek2 gain=0
alter Ek3 gain=0
alter Ek4 gain=0
alter Ek5 gain=0
alter Ek6 gain=0
dc temp -40 125 165
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 0, no figure"
  quit 1
end
let slope0 = (v(vref)[1] - v(vref)[0]) / 165 * 1e6
echo "slope_code0_uv_per_k = $&slope0"
set keep_slope0 = "$&slope0"
dc temp 27 27 1
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 0 and 27 C, no figure"
  quit 1
end
let v27_0 = mean(v(vref))
echo "vref_27_code0_v = $&v27_0"
set keep_v27_0 = "$&v27_0"

* code 32
alter Ek0 gain=0
alter Ek1 gain=0
alter Ek2 gain=0
alter Ek3 gain=0
alter Ek4 gain=0
alter Ek5 gain=1
alter Ek6 gain=0
dc temp -40 125 165
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 32, no figure"
  quit 1
end
let slope32 = (v(vref)[1] - v(vref)[0]) / 165 * 1e6
echo "slope_code32_uv_per_k = $&slope32"
set keep_slope32 = "$&slope32"
dc temp 27 27 1
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 32 and 27 C, no figure"
  quit 1
end
let v27_32 = mean(v(vref))
echo "vref_27_code32_v = $&v27_32"
set keep_v27_32 = "$&v27_32"

* code 64
alter Ek0 gain=0
alter Ek1 gain=0
alter Ek2 gain=0
alter Ek3 gain=0
alter Ek4 gain=0
alter Ek5 gain=0
alter Ek6 gain=1
dc temp -40 125 165
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 64, no figure"
  quit 1
end
let slope64 = (v(vref)[1] - v(vref)[0]) / 165 * 1e6
echo "slope_code64_uv_per_k = $&slope64"
set keep_slope64 = "$&slope64"
let vnt_m40 = v(xdut.nt)[0] * 1e3
let vnt_125 = v(xdut.nt)[1] * 1e3
let vnt_slope = (vnt_125 - vnt_m40) / 165 * 1e3
echo "vnt_m40_mv = $&vnt_m40"
echo "vnt_125_mv = $&vnt_125"
echo "vnt_slope_uv_per_k = $&vnt_slope"
dc temp 27 27 1
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 64 and 27 C, no figure"
  quit 1
end
let v27_64 = mean(v(vref))
echo "vref_27_code64_v = $&v27_64"
let vnt_27 = mean(v(xdut.nt)) * 1e3
echo "vnt_27_mv = $&vnt_27"
set keep_v27_64 = "$&v27_64"

* code 96
alter Ek0 gain=0
alter Ek1 gain=0
alter Ek2 gain=0
alter Ek3 gain=0
alter Ek4 gain=0
alter Ek5 gain=1
alter Ek6 gain=1
dc temp -40 125 165
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 96, no figure"
  quit 1
end
let slope96 = (v(vref)[1] - v(vref)[0]) / 165 * 1e6
echo "slope_code96_uv_per_k = $&slope96"
set keep_slope96 = "$&slope96"
dc temp 27 27 1
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 96 and 27 C, no figure"
  quit 1
end
let v27_96 = mean(v(vref))
echo "vref_27_code96_v = $&v27_96"
set keep_v27_96 = "$&v27_96"

* code 127
alter Ek0 gain=1
alter Ek1 gain=1
alter Ek2 gain=1
alter Ek3 gain=1
alter Ek4 gain=1
alter Ek5 gain=1
alter Ek6 gain=1
dc temp -40 125 165
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 127, no figure"
  quit 1
end
let slope127 = (v(vref)[1] - v(vref)[0]) / 165 * 1e6
echo "slope_code127_uv_per_k = $&slope127"
set keep_slope127 = "$&slope127"
dc temp 27 27 1
let alive = 0
let alive = vecmin(v(state)) gt 0.5
if alive eq 0
  echo "refcore: no working state at code 127 and 27 C, no figure"
  quit 1
end
let v27_127 = mean(v(vref))
echo "vref_27_code127_v = $&v27_127"
set keep_v27_127 = "$&v27_127"

* carry the figures out of the sweep plots
let slope0 = $keep_slope0
let v27_0 = $keep_v27_0
let slope32 = $keep_slope32
let v27_32 = $keep_v27_32
let slope64 = $keep_slope64
let v27_64 = $keep_v27_64
let slope96 = $keep_slope96
let v27_96 = $keep_v27_96
let slope127 = $keep_slope127
let v27_127 = $keep_v27_127

* interpolate the zero-TC code between the two codes whose slopes change sign
let found = 0
let hit = 0
let hit = (found eq 0) and (slope0 le 0) and (slope32 ge 0)
if hit
  let zcode = 0 + (32 - 0) * slope0 / (slope0 - slope32)
  let zvref = v27_0 + (v27_32 - v27_0) * (zcode - 0) / (32 - 0)
  let found = 1
end
let hit = (found eq 0) and (slope32 le 0) and (slope64 ge 0)
if hit
  let zcode = 32 + (64 - 32) * slope32 / (slope32 - slope64)
  let zvref = v27_32 + (v27_64 - v27_32) * (zcode - 32) / (64 - 32)
  let found = 1
end
let hit = (found eq 0) and (slope64 le 0) and (slope96 ge 0)
if hit
  let zcode = 64 + (96 - 64) * slope64 / (slope64 - slope96)
  let zvref = v27_64 + (v27_96 - v27_64) * (zcode - 64) / (96 - 64)
  let found = 1
end
let hit = (found eq 0) and (slope96 le 0) and (slope127 ge 0)
if hit
  let zcode = 96 + (127 - 96) * slope96 / (slope96 - slope127)
  let zvref = v27_96 + (v27_127 - v27_96) * (zcode - 96) / (127 - 96)
  let found = 1
end
if found eq 0
  echo "refcore: the temperature slope does not change sign between codes 0 and 127, no figure"
  quit 1
end
echo "zero_tc_code = $&zcode"
echo "vref_zero_tc_v = $&zvref"
.endc
.end

UluTrimRef trim curve data, all 128 codes by DC
.include ip/ulutrimref.spice
.include benches/working_state.inc

* supply and load
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* code source and pin drivers
* The bits are taken at the code plus one half, so a swept value a hair under an integer never drops a bit.
Vcode code 0 0
Bk0 k0 0 V = {vdd} * (floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
Bk1 k1 0 V = {vdd} * (floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
Bk2 k2 0 V = {vdd} * (floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
Bk3 k3 0 V = {vdd} * (floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
Bk4 k4 0 V = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bk5 k5 0 V = {vdd} * (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bk6 k6 0 V = {vdd} * (floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Rk0 k0 t0 1k
Rk1 k1 t1 1k
Rk2 k2 t2 1k
Rk3 k3 t3 1k
Rk4 k4 t4 1k
Rk5 k5 t5 1k
Rk6 k6 t6 1k

* Newton from the previous code does not converge once a bit flips, so every code is its own
* operating point. Going straight to gmin stepping skips the first attempt, which always fails.
.option noopiter

.control
set num_threads=1
save v(vref) v(xdut.vcore) v(xdut.nt) v(state) v(code)
dc Vcode 0 127 1

* check the working state at every code
let alive = 0
let alive = (length(v(vref)) eq 128) and (vecmin(v(state)) gt 0.5)
if alive eq 0
  echo "trimcurvewave: the generator is not in its working state at every code, no figure"
  quit 1
end

* curve for the plot
set wr_singlescale
set wr_vecnames
let vref_code = v(vref)
wrdata trim_curve.dat vref_code

* ends and centre
let vref0 = v(vref)[0]
let vref64 = v(vref)[64]
let vref127 = v(vref)[127]
echo "vref_code0_v = $&vref0"
echo "vref_code64_v = $&vref64"
echo "vref_code127_v = $&vref127"
.endc
.end

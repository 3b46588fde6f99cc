UluTrimRef trim curve, all 128 codes, one operating point each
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

* One operating point a code, straight to gmin stepping. Newton from the previous code's solution
* never converges here, so a DC sweep spends its transfer-curve iterations first on every code and
* then falls back to the same operating point. The figures are the same to the last printed digit
* (tt, 125 C, code 0 to 127). KLU is not used: with it one mismatch sample at ss fell through gmin
* and source stepping to ngspice's transient fallback at code 26 and read a false 82 mV step.
.option noopiter

.control
set num_threads=1
let vr = vector(128) * 0
let vcore = vector(128) * 0
let vnt = vector(128) * 0
let vstate = vector(128) * 0
let c = 0
while c < 128
  alter Vcode dc = $&c
  op
  let vr[c] = v(vref)
  let vcore[c] = v(xdut.vcore)
  let vnt[c] = v(xdut.nt)
  let vstate[c] = v(state)
  destroy
  let c = c + 1
end

* check the working state at every code; a code whose operating point gave no vectors keeps its 0
let points = mean(vstate gt 0.5) * length(vstate)
let vcore_low = vecmin(vcore)
let vcore_high = vecmax(vcore)
let nt_low = vecmin(vnt)
let alive = points eq 128
print points vcore_low vcore_high nt_low
if alive eq 0
  echo "trimcurve: the generator is not in its working state, no figure"
  quit 1
end

* reach and steps
let steps = (vr[1,127] - vr[0,126]) * 1e3
let down = (vr[64] - vr[0]) * 1e3
let up = (vr[127] - vr[64]) * 1e3
let smax = vecmax(steps)
let smin = vecmin(steps)
let vref0 = vr[0]
let vref64 = vr[64]
let vref127 = vr[127]
let step0 = steps[0]
let step64 = steps[64]
let step126 = steps[126]
let carry32 = steps[31]
let carry64 = steps[63]
echo "vref_code0_v = $&vref0"
echo "vref_code64_v = $&vref64"
echo "vref_code127_v = $&vref127"
echo "down_mv = $&down"
echo "up_mv = $&up"
echo "step_max_mv = $&smax"
echo "step_min_mv = $&smin"
echo "step_code0_mv = $&step0"
echo "step_code64_mv = $&step64"
echo "step_code126_mv = $&step126"
echo "carry_31_32_mv = $&carry32"
echo "carry_63_64_mv = $&carry64"
let nt64 = vnt[64]
echo "vnt_code64_v = $&nt64"

* gate-source voltage of the top stack unit at code 64
let stack_top_vgs = vcore[64] - nt64
echo "stack_top_vgs_v = $&stack_top_vgs"
.endc
.end

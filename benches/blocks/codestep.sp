UluTrimRef code step, settling of VREF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param from_code=64
.param to_code=0
.param tstep=20u
.param final=0

* supply, load and pins
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins switch from one code to the other at tstep with 100 ns edges
.param b0f={floor(from_code/1)-2*floor(from_code/2)} b0t={floor(to_code/1)-2*floor(to_code/2)}
.param b1f={floor(from_code/2)-2*floor(from_code/4)} b1t={floor(to_code/2)-2*floor(to_code/4)}
.param b2f={floor(from_code/4)-2*floor(from_code/8)} b2t={floor(to_code/4)-2*floor(to_code/8)}
.param b3f={floor(from_code/8)-2*floor(from_code/16)} b3t={floor(to_code/8)-2*floor(to_code/16)}
.param b4f={floor(from_code/16)-2*floor(from_code/32)} b4t={floor(to_code/16)-2*floor(to_code/32)}
.param b5f={floor(from_code/32)-2*floor(from_code/64)} b5t={floor(to_code/32)-2*floor(to_code/64)}
.param b6f={floor(from_code/64)-2*floor(from_code/128)} b6t={floor(to_code/64)-2*floor(to_code/128)}
Vk0 t0 0 PWL(0 {vdd*(b0f+final*(b0t-b0f))} {tstep} {vdd*(b0f+final*(b0t-b0f))} {tstep+100n} {vdd*b0t})
Vk1 t1 0 PWL(0 {vdd*(b1f+final*(b1t-b1f))} {tstep} {vdd*(b1f+final*(b1t-b1f))} {tstep+100n} {vdd*b1t})
Vk2 t2 0 PWL(0 {vdd*(b2f+final*(b2t-b2f))} {tstep} {vdd*(b2f+final*(b2t-b2f))} {tstep+100n} {vdd*b2t})
Vk3 t3 0 PWL(0 {vdd*(b3f+final*(b3t-b3f))} {tstep} {vdd*(b3f+final*(b3t-b3f))} {tstep+100n} {vdd*b3t})
Vk4 t4 0 PWL(0 {vdd*(b4f+final*(b4t-b4f))} {tstep} {vdd*(b4f+final*(b4t-b4f))} {tstep+100n} {vdd*b4t})
Vk5 t5 0 PWL(0 {vdd*(b5f+final*(b5t-b5f))} {tstep} {vdd*(b5f+final*(b5t-b5f))} {tstep+100n} {vdd*b5t})
Vk6 t6 0 PWL(0 {vdd*(b6f+final*(b6t-b6f))} {tstep} {vdd*(b6f+final*(b6t-b6f))} {tstep+100n} {vdd*b6t})
.option noopiter

.control
set num_threads=1

* working point at the final code, the reference for settling
alterparam final=1
reset
op
if v(state) lt 0.5
  echo "codestep: no working state at the final code, no figure"
  quit 1
end
let vref_final = v(vref)
set vref_keep = "$&vref_final"
echo "vref_final_v = $&vref_final"

* step at 20 us
alterparam final=0
reset
save v(vref) v(xdut.vcore) v(state)
tran 50n 220u
let vref_ref = $vref_keep
let outside = abs(v(vref) - vref_ref) gt (0.01 * vref_ref)
let settle = vecmax(time * outside) * 1e6 - 20
meas tran vref_end avg v(vref) from=200u to=220u
meas tran vcore_min min v(xdut.vcore) from=20u to=220u
meas tran state_end min v(state) from=200u to=220u
if state_end lt 0.5
  echo "codestep: the generator left its working state, no figure"
  let settle = 200
end
echo "settle_us = $&settle"
.endc
.end

UluTrimRef trim code steps, settling of VREF into 10 pF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param first=64
.param second=0
.param third=127

* supply and load
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* code pins
* The code moves from the first to the second code at 10 us and to the third at 110 us, with 100 ns
* edges and 1 kohm of source impedance. Phases 1 and 2 hold the second or the third code throughout.
.param phase=0
.func bit(c, b) {floor(c/pow(2, b)) - 2*floor(c/pow(2, b+1))}
.param c0={phase == 1 ? second : (phase == 2 ? third : first)}
.param c1={phase == 0 ? second : c0}
.param c2={phase == 0 ? third : c0}
Vk0 k0 0 pwl(0 {vdd*bit(c0,0)} 10u {vdd*bit(c0,0)} 10.1u {vdd*bit(c1,0)} 110u {vdd*bit(c1,0)} 110.1u {vdd*bit(c2,0)})
Vk1 k1 0 pwl(0 {vdd*bit(c0,1)} 10u {vdd*bit(c0,1)} 10.1u {vdd*bit(c1,1)} 110u {vdd*bit(c1,1)} 110.1u {vdd*bit(c2,1)})
Vk2 k2 0 pwl(0 {vdd*bit(c0,2)} 10u {vdd*bit(c0,2)} 10.1u {vdd*bit(c1,2)} 110u {vdd*bit(c1,2)} 110.1u {vdd*bit(c2,2)})
Vk3 k3 0 pwl(0 {vdd*bit(c0,3)} 10u {vdd*bit(c0,3)} 10.1u {vdd*bit(c1,3)} 110u {vdd*bit(c1,3)} 110.1u {vdd*bit(c2,3)})
Vk4 k4 0 pwl(0 {vdd*bit(c0,4)} 10u {vdd*bit(c0,4)} 10.1u {vdd*bit(c1,4)} 110u {vdd*bit(c1,4)} 110.1u {vdd*bit(c2,4)})
Vk5 k5 0 pwl(0 {vdd*bit(c0,5)} 10u {vdd*bit(c0,5)} 10.1u {vdd*bit(c1,5)} 110u {vdd*bit(c1,5)} 110.1u {vdd*bit(c2,5)})
Vk6 k6 0 pwl(0 {vdd*bit(c0,6)} 10u {vdd*bit(c0,6)} 10.1u {vdd*bit(c1,6)} 110u {vdd*bit(c1,6)} 110.1u {vdd*bit(c2,6)})
Rk0 k0 t0 1k
Rk1 k1 t1 1k
Rk2 k2 t2 1k
Rk3 k3 t3 1k
Rk4 k4 t4 1k
Rk5 k5 t5 1k
Rk6 k6 t6 1k
.option noopiter

.control
set num_threads=1

* operating points at the second and third codes
alterparam phase=1
reset
op
if v(state) lt 0.5
  echo "codestep: no working state at the second code, no figure"
  quit 1
end
let vref_second = v(vref)
set second_ref = "$&vref_second"
alterparam phase=2
reset
op
if v(state) lt 0.5
  echo "codestep: no working state at the third code, no figure"
  quit 1
end
let vref_third = v(vref)
set third_ref = "$&vref_third"
echo "vref_second_v = $second_ref"
echo "vref_third_v = $third_ref"

* steps from the settled first code
alterparam phase=0
reset
save v(vref) v(xdut.vcore) v(state)
tran 50n 210u
meas tran state_second min v(state) from=90u to=110u
meas tran state_third min v(state) from=190u to=210u

* settling after each step, against the operating point of its code
let down_ref = $second_ref
let up_ref = $third_ref
let t = time
let outside_down = (t lt 110u) * (abs(v(vref) - down_ref) gt (0.01 * down_ref))
let outside_up = (t ge 110u) * (abs(v(vref) - up_ref) gt (0.01 * up_ref))
let settle_down = vecmax(t * outside_down) * 1e6 - 10
let settle_up = vecmax(t * outside_up) * 1e6 - 110
if settle_down lt 0
  let settle_down = 0
end
if settle_up lt 0
  let settle_up = 0
end
if (state_second lt 0.5) or (state_third lt 0.5)
  echo "codestep: the generator left its working state after a step, no figure"
  quit 1
end
let settle = settle_down
if settle_up gt settle
  let settle = settle_up
end
echo "settle_down_us = $&settle_down"
echo "settle_up_us = $&settle_up"
echo "settle_us = $&settle"
.endc
.end

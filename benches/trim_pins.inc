* Trim pins
* Each pin follows the supply through 1 kohm at the level that the parameter code sets, so supply
* ripple reaches the pins as it would on the chip.
Ek0 k0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
Ek1 k1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
Ek2 k2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
Ek3 k3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
Ek4 k4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
Ek5 k5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
Ek6 k6 0 vdd 0 {floor(code/64)-2*floor(code/128)}
Rk0 k0 t0 1k
Rk1 k1 t1 1k
Rk2 k2 t2 1k
Rk3 k3 t3 1k
Rk4 k4 t4 1k
Rk5 k5 t5 1k
Rk6 k6 t6 1k

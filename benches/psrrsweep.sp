UluTrimRef supply rejection over frequency into 10 pF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64

* supply with ripple, load
Vsup vsrc 0 dc {vdd} ac 1
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply, ripple included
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

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.vcore) v(xdut.nt) v(state)

* refuse a dead generator
op
let vref_dc = v(vref)
print vref_dc
if v(state) lt 0.5
  echo "psrrsweep: the operating point has no working generator, no figure"
  quit 1
end

* rejection over frequency
ac dec 10 1 10meg
let rejection = -db(v(vref) / v(vdd))
let points = length(rejection)
let bad = 0
let bad = (points ne 71) or (vecmin(rejection) lt -60) or (vecmax(rejection) gt 200)
if bad
  echo "psrrsweep: the sweep is short or its rejection is out of any sensible range, no figure"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.dat rejection

* spot values at the frequencies of benches/psrr.sp
ac lin 1 10 10
let psrr_10 = -db(v(vref) / v(vdd))
echo "psrr_10_db = $&psrr_10"
ac lin 1 100k 100k
let psrr_100k = -db(v(vref) / v(vdd))
echo "psrr_100k_db = $&psrr_100k"
.endc
.end

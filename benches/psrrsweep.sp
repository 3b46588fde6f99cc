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
.include benches/trim_pins.inc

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

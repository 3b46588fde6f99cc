UluTrimRef supply rejection into 10 pF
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
let vcore_dc = v(xdut.vcore)
let nt_dc = v(xdut.nt)
let vref_dc = v(vref)
print vcore_dc nt_dc vref_dc
if v(state) lt 0.5
  echo "psrr: the operating point has no working generator, no figure"
  quit 1
end

* rejection at 10 Hz
ac lin 1 10 10
let psrr_dc = -db(v(vref) / v(vdd))
echo "psrr_dc_db = $&psrr_dc"

* rejection at 100 kHz
ac lin 1 100k 100k
let psrr_100k = -db(v(vref) / v(vdd))
echo "psrr_100k_db = $&psrr_100k"
.endc
.end

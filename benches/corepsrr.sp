UluTrimRef drawn core supply rejection at 100 kHz
.include ip/utr_startup.spice
.include ip/utr_buffer.spice
.param code=64

* supply with ripple, start-up and buffer as the core's load
Vsup vsrc 0 dc {vdd} ac 1
Rsup vsrc vdd 1
Xdut vdd 0 vcore pb pc nt t0 t1 t2 t3 t4 t5 t6 utr_refcore
Xstart vdd 0 vcore pb utr_startup
Xbuf vdd 0 pb pc vcore vref vref utr_buffer
Cload vref 0 10p

* pins follow the supply, ripple included
.include benches/trim_pins.inc

.control
set num_threads=1
save v(vcore) v(vdd) v(nt) v(vref)

* refuse a dead generator, on port nets only
op
let vcore_dc = v(vcore)
let nt_dc = v(nt)
print vcore_dc nt_dc
let alive = 0
let alive = (vcore_dc gt 0.6) and (vcore_dc lt 1.2) and (nt_dc gt 0.02)
if alive eq 0
  echo "corepsrr: the operating point has no working generator, no figure"
  quit 1
end

* rejection from VDD to VCORE at 100 kHz
ac lin 1 100k 100k
let psrr_100k = -db(v(vcore) / v(vdd))
echo "psrr_100k_db = $&psrr_100k"
.endc
.end

UluTrimRef VREF over temperature at one code
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64

* supply and load
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
.include benches/trim_pins.inc

* Newton from the previous temperature fails on this circuit, so every point is its own operating
* point. Going straight to gmin stepping skips the first attempt, which always fails.
.option noopiter

.control
set num_threads=1
save v(vref) v(xdut.vcore) v(xdut.nt) v(state) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

* code that reached the pins
op
let bits = (v(t6) gt 0.9) * 64 + (v(t5) gt 0.9) * 32 + (v(t4) gt 0.9) * 16 + (v(t3) gt 0.9) * 8
let bits = bits + (v(t2) gt 0.9) * 4 + (v(t1) gt 0.9) * 2 + (v(t0) gt 0.9)
echo "code = $&bits"

* sweep -40 to 125 C
dc temp -40 125 5
let alive = 0
let alive = (vecmin(v(state)) gt 0.5) and (length(v(vref)) eq 34)
if alive eq 0
  echo "tcsweep: the generator leaves its working state over temperature, no figure"
  quit 1
end
set wr_singlescale
set wr_vecnames
let vref_temp = v(vref)
wrdata tc_sweep.dat vref_temp

* ends, 25 C point and box-method TC
let vref_m40 = v(vref)[0]
let vref_25 = v(vref)[13]
let vref_125 = v(vref)[33]
let span = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
let box = span / (vref_25 * 165) * 1e3
echo "vref_m40_v = $&vref_m40"
echo "vref_25_v = $&vref_25"
echo "vref_125_v = $&vref_125"
echo "span_mv = $&span"
echo "tc_box_ppm = $&box"
.endc
.end

UluTrimRef output noise into 10 pF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64

* supply and load
Vsup vsrc 0 dc {vdd} ac 0
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1
save v(vref) v(xdut.vcore) v(xdut.nt) v(state)

* refuse a dead generator
op
let vref_dc = v(vref)
print vref_dc
if v(state) lt 0.5
  echo "noise: the operating point has no working generator, no figure"
  quit 1
end

* density over frequency
* Every figure here comes from .noise, a small-signal analysis about the operating point, so it holds
* the device noise of the transistors, the 1 ohm supply and the 1 kohm pin resistors and nothing else.
* The save list of the operating point would leave .noise nothing to write, so it is cleared first.
* The first noise analysis of a run writes its spectrum to plot noise1.
delete all
noise v(vref) Vsup dec 10 0.1 10meg
setplot noise1
let density = onoise_spectrum * 1e9
let bad = 0
let bad = (vecmin(onoise_spectrum) le 0) or (vecmax(onoise_spectrum) ge 1)
if bad
  echo "noise: the output noise density is not a positive number, no figure"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat density

* spot density at 1 kHz
noise v(vref) Vsup lin 1 1k 1k
let spot = onoise_spectrum * 1e9
if spot le 0
  echo "noise: the spot density is not positive, no figure"
  quit 1
end
echo "density_1k_nv_rthz = $&spot"

* integrated from 0.1 to 10 Hz
noise v(vref) Vsup dec 50 0.1 10
let total = onoise_total * 1e6
if total le 0
  echo "noise: the integrated noise is not positive, no figure"
  quit 1
end
echo "noise_0p1_10hz_uv_rms = $&total"
.endc
.end

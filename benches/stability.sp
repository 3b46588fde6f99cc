UluTrimRef buffer loop gain and phase margin
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64

* supply and load
* Each row supplies cload, so the deck leaves it undefined rather than shadow it.
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload out 0 {cload}

* reference with the buffer loop opened at INN
* Vinj drives the INN gate from OUT, so the loop is closed for the operating point and the loop gain is -v(out)/v(inn).
.subckt stability_macro VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 INN OUT PD
xpower VDD VSS PD vdda OUT utr_power
xref vdda VSS vcore pb pc nt TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 utr_refcore
xstart vdda VSS vcore pb utr_startup
xbuf vdda VSS pb pc vcore INN OUT utr_buffer
xwire vcore pb pc OUT VSS utr_wireload
.ends stability_macro
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 inn out pd stability_macro
Rpd pd 0 1k
Vinj inn out dc 0 ac 1

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1
save v(out) v(inn) v(xdut.vcore) v(xdut.nt) v(state)

* refuse a dead generator
op
let vcore_dc = v(xdut.vcore)
let nt_dc = v(xdut.nt)
let vout_dc = v(out)
print vcore_dc nt_dc vout_dc
if v(state) lt 0.5
  echo "stability: the operating point has no working generator, no figure"
  quit 1
end

* loop gain
ac dec 50 0.1 1g
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase = cph(loop) * 180 / pi
let freq = real(frequency)
let points = length(gain_db)

* refuse a loop without gain
let lf_gain_db = 0
let lf_gain_db = gain_db[0]
if lf_gain_db le 0
  echo "stability: the low-frequency loop gain is below 1, no figure"
  quit 1
end

* refuse a loop that is positive feedback at low frequency
let lf_phase = phase[0]
if abs(lf_phase) gt 90
  echo "stability: the low-frequency loop phase is $&lf_phase deg, not negative feedback, no figure"
  quit 1
end

* every unity-gain crossing
* Each crossing is interpolated on log frequency, and its margin is 180 degrees plus the unwrapped phase.
let crossings = 0
let pm = 1000
let ugf = 0
let index = 1
while index lt points
  let before = gain_db[index - 1]
  let after = gain_db[index]
  let crossed = 0
  let crossed = (before ge 0 and after lt 0) or (before lt 0 and after ge 0)
  if crossed
    let share = before / (before - after)
    let phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    let freq_at = freq[index - 1] * (freq[index] / freq[index - 1]) ^ share
    let margin = 180 + phase_at
    while margin gt 180
      let margin = margin - 360
    end
    while margin le -180
      let margin = margin + 360
    end
    echo "crossing $&freq_at Hz, margin $&margin deg"
    if crossings eq 0
      let ugf = freq_at
    end
    let crossings = crossings + 1
    if margin lt pm
      let pm = margin
    end
  end
  let index = index + 1
end
if crossings eq 0
  echo "stability: the loop gain never crosses unity, no figure"
  quit 1
end

* gain margin at every crossing of -180 degrees
let gain_margin = 1000
let index = 1
while index lt points
  let before = phase[index - 1] + 180
  let after = phase[index] + 180
  let crossed = 0
  let crossed = (before ge 0 and after lt 0) or (before lt 0 and after ge 0)
  if crossed
    let share = before / (before - after)
    let margin = -(gain_db[index - 1] + share * (gain_db[index] - gain_db[index - 1]))
    if margin lt gain_margin
      let gain_margin = margin
    end
  end
  let index = index + 1
end

echo "lf_gain_db = $&lf_gain_db"
echo "crossings = $&crossings"
echo "ugf_hz = $&ugf"
echo "pm_deg = $&pm"
if gain_margin lt 1000
  echo "gain_margin_db = $&gain_margin"
else
  echo "stability: the phase never reaches -180 degrees, no gain margin"
end
.endc
.end

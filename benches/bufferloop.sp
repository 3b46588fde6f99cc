UluTrimRef drawn buffer loop gain and phase margin at 100 pF
.include ip/utr_refcore.spice
.include ip/utr_ptat.spice
.include ip/utr_mr.spice
.include ip/utr_core.spice
.include ip/utr_trim.spice
.include ip/utr_startup.spice
.param code=64

* supply, schematic core and start-up
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Xref vdd 0 vcore pb pc nt t0 t1 t2 t3 t4 t5 t6 utr_refcore
Xstart vdd 0 vcore pb utr_startup

* drawn buffer with the loop opened at INN
* Vinj drives the INN gate from OUT, so the loop is closed for the operating point and the loop gain is -v(out)/v(inn).
Xdut vdd 0 pb pc vcore inn out utr_buffer
Vinj inn out dc 0 ac 1
Cload out 0 100p

* pins follow the supply
.include benches/trim_pins.inc

.control
set num_threads=1
save v(out) v(inn) v(vcore) v(nt)

* refuse a dead generator, on port nets only
op
let vcore_dc = v(vcore)
let nt_dc = v(nt)
let vout_dc = v(out)
print vcore_dc nt_dc vout_dc
let alive = 0
let alive = (vcore_dc gt 0.6) and (vcore_dc lt 1.2) and (nt_dc gt 0.02)
if alive eq 0
  echo "bufferloop: the operating point has no working generator, no figure"
  quit 1
end

* loop gain
ac dec 50 0.1 1g
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase = cph(loop) * 180 / pi
let freq = real(frequency)
let points = length(gain_db)

* refuse a loop without gain or with positive feedback
let lf_gain_db = gain_db[0]
let lf_phase = phase[0]
if lf_gain_db le 0
  echo "bufferloop: the low-frequency loop gain is below 1, no figure"
  quit 1
end
if abs(lf_phase) gt 90
  echo "bufferloop: the low-frequency loop phase is $&lf_phase deg, not negative feedback, no figure"
  quit 1
end

* worst margin over every unity-gain crossing
* Each crossing is interpolated on log frequency, as in the macro's stability bench.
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
  echo "bufferloop: the loop gain never crosses unity, no figure"
  quit 1
end

echo "lf_gain_db = $&lf_gain_db"
echo "ugf_hz = $&ugf"
echo "pm_deg = $&pm"
.endc
.end

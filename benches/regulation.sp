UluTrimRef line and load regulation
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64

* supply, load and test current
Vsup vsrc 0 dc {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Iload vref 0 dc 0
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k

* pins follow the supply
.include benches/trim_pins.inc

* Newton from the previous sweep point fails on this circuit, so every point is its own operating
* point. Going straight to gmin stepping skips the first attempt, which always fails.
.option noopiter

.control
set num_threads=1
save v(vref) v(xdut.vcore) v(xdut.nt) v(state)

* refuse a dead generator
op
let vref_dc = v(vref)
print vref_dc
if v(state) lt 0.5
  echo "regulation: the operating point has no working generator, no figure"
  quit 1
end

* line regulation at no load
dc Vsup 1.62 1.98 0.02
let alive = 0
let alive = (vecmin(v(state)) gt 0.5) and (length(v(vref)) eq 19)
if alive eq 0
  echo "regulation: the generator leaves its working state over the supply range, no figure"
  quit 1
end
let last = length(v(vref)) - 1
let line = (v(vref)[last] - v(vref)[0]) / 0.36 * 1e3
let span = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
echo "line_mv_per_v = $&line"
echo "line_span_mv = $&span"

* load test range
* The buffer output stage is class A. Its PMOS device sources well over 40 uA, but the pull-down is
* a copy of the generator current (about 4 uA at tt), and at ff_hot VREF already rises by 5 mV at
* 2 uA of sink current. The source test therefore runs to 10 uA and the sink test to 1 uA only.
* An output more than 20 mV from VCORE counts as out of regulation.
set follow_max = 20e-3

* load regulation, current drawn from VREF
dc Iload 0 10u 1u
let follow = vecmax(abs(v(vref) - v(xdut.vcore)))
let alive = 0
let alive = (vecmin(v(state)) gt 0.5) and (follow lt $follow_max)
if alive eq 0
  echo "regulation: the buffer leaves regulation while sourcing, no figure"
  quit 1
end
let last = length(v(vref)) - 1
let ends = 0
let ends = (last eq 10)
if ends eq 0
  echo "regulation: the source sweep stopped early, no figure"
  quit 1
end
let source = (v(vref)[0] - v(vref)[last]) / 10 * 1e3
echo "load_source_mv_per_ua = $&source"

* load regulation, current pushed into VREF
dc Iload 0 -1u -0.1u
let follow = vecmax(abs(v(vref) - v(xdut.vcore)))
let alive = 0
let alive = (vecmin(v(state)) gt 0.5) and (follow lt $follow_max)
if alive eq 0
  echo "regulation: the buffer leaves regulation while sinking, no figure"
  quit 1
end
let last = length(v(vref)) - 1
let ends = 0
let ends = (last eq 10)
if ends eq 0
  echo "regulation: the sink sweep stopped early, no figure"
  quit 1
end
let sink = (v(vref)[last] - v(vref)[0]) / 1 * 1e3
echo "load_sink_mv_per_ua = $&sink"
.endc
.end

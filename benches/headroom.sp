UluTrimRef headroom of the bias and cascode devices
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=127

* supply and load
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k
.include benches/trim_pins.inc

.control
set num_threads=1

* refuse a dead generator
op
let vcore_dc = v(xdut.vcore)
let vref_dc = v(vref)
let drive_dc = v(vdd) - v(xdut.pb)
print vcore_dc vref_dc drive_dc
if v(state) lt 0.5
  echo "headroom: the operating point has no working generator, no figure"
  quit 1
end

* VDS - VDSAT of every bias and cascode device
* Each group below names a block, its instance path, the model and the devices, and a renamed or
* added device is handled by editing its group alone. A device that no longer exists stops the run
* with an error, because its @m probe then fails. The probes exist on the schematic only.
let headroom_min = 1e6
set worst = none

* ptat, pfet_01v8_lvt
set block = ptat
set path = xdut.xref.xptat
set model = sky130_fd_pr__pfet_01v8_lvt
foreach device xp3 xp4 xc3 xc4 xpb xpc
  let vds = abs(@m.{$path}.{$device}.m{$model}[vds])
  let vdsat = abs(@m.{$path}.{$device}.m{$model}[vdsat])
  let headroom = (vds - vdsat) * 1e3
  echo "headroom_{$block}_{$device}_mv = $&headroom"
  if headroom lt headroom_min
    let headroom_min = headroom
    set worst = "{$block} {$device}"
  end
end

* ptat, nfet_01v8_lvt
set block = ptat
set path = xdut.xref.xptat
set model = sky130_fd_pr__nfet_01v8_lvt
foreach device xn4k
  let vds = abs(@m.{$path}.{$device}.m{$model}[vds])
  let vdsat = abs(@m.{$path}.{$device}.m{$model}[vdsat])
  let headroom = (vds - vdsat) * 1e3
  echo "headroom_{$block}_{$device}_mv = $&headroom"
  if headroom lt headroom_min
    let headroom_min = headroom
    set worst = "{$block} {$device}"
  end
end

* ptat, nfet_01v8
set block = ptat
set path = xdut.xref.xptat
set model = sky130_fd_pr__nfet_01v8
foreach device xnbd xnbc
  let vds = abs(@m.{$path}.{$device}.m{$model}[vds])
  let vdsat = abs(@m.{$path}.{$device}.m{$model}[vdsat])
  let headroom = (vds - vdsat) * 1e3
  echo "headroom_{$block}_{$device}_mv = $&headroom"
  if headroom lt headroom_min
    let headroom_min = headroom
    set worst = "{$block} {$device}"
  end
end

* core, pfet_01v8_lvt
set block = core
set path = xdut.xref.xcore
set model = sky130_fd_pr__pfet_01v8_lvt
foreach device xp5 xc5
  let vds = abs(@m.{$path}.{$device}.m{$model}[vds])
  let vdsat = abs(@m.{$path}.{$device}.m{$model}[vdsat])
  let headroom = (vds - vdsat) * 1e3
  echo "headroom_{$block}_{$device}_mv = $&headroom"
  if headroom lt headroom_min
    let headroom_min = headroom
    set worst = "{$block} {$device}"
  end
end

* buffer, pfet_01v8_lvt
set block = buffer
set path = xdut.xbuf
set model = sky130_fd_pr__pfet_01v8_lvt
foreach device xpb xcb xpv xp3a xp3b xp4a xp4b
  let vds = abs(@m.{$path}.{$device}.m{$model}[vds])
  let vdsat = abs(@m.{$path}.{$device}.m{$model}[vdsat])
  let headroom = (vds - vdsat) * 1e3
  echo "headroom_{$block}_{$device}_mv = $&headroom"
  if headroom lt headroom_min
    let headroom_min = headroom
    set worst = "{$block} {$device}"
  end
end

* buffer, nfet_01v8_lvt
set block = buffer
set path = xdut.xbuf
set model = sky130_fd_pr__nfet_01v8_lvt
foreach device xnv xmc1a xmc1b xmc1c xmc1d xmc2a xmc2b xmc2c xmc2d xm1a xm1b xm2a xm2b
  let vds = abs(@m.{$path}.{$device}.m{$model}[vds])
  let vdsat = abs(@m.{$path}.{$device}.m{$model}[vdsat])
  let headroom = (vds - vdsat) * 1e3
  echo "headroom_{$block}_{$device}_mv = $&headroom"
  if headroom lt headroom_min
    let headroom_min = headroom
    set worst = "{$block} {$device}"
  end
end

* buffer, nfet_01v8
set block = buffer
set path = xdut.xbuf
set model = sky130_fd_pr__nfet_01v8
foreach device xnb xnr1 xnr2 xnt1 xnt2 xns1a xns1b xns1c xns1d xns1e xns2a xns2b xns2c xns2d xns2e xn7a xn7b xn7c xn7d xn7e xn7f xn7g xn7h xn7i
  let vds = abs(@m.{$path}.{$device}.m{$model}[vds])
  let vdsat = abs(@m.{$path}.{$device}.m{$model}[vdsat])
  let headroom = (vds - vdsat) * 1e3
  echo "headroom_{$block}_{$device}_mv = $&headroom"
  if headroom lt headroom_min
    let headroom_min = headroom
    set worst = "{$block} {$device}"
  end
end

* smallest margin
echo "headroom_min_mv = $&headroom_min"
echo "headroom: smallest margin at $worst"
.endc
.end

UluTrimRef self-biased core loop, gain and time constant at VCORE
.param code=64
.param vhold=0.8

* core with the chain gates and the MN4 cascode gate on a node of their own
.subckt refcore_open VDD VSS VCORE PB PC NT VGATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
xptat VDD VSS VGATE PB PC vs utr_ptat
xmr VGATE vs VSS VSS utr_mr
xcore VDD VSS PB PC VCORE NT utr_core
xtrim VDD VSS VSS VGATE NT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 utr_trim
.ends refcore_open

* supply and pins
Vsup vdd 0 {vdd}
.include benches/trim_pins.inc

* closed loop, with a test current into VCORE
Xdut vdd 0 vcore pb pc nt t0 t1 t2 t3 t4 t5 t6 utr_refcore
cwire_vcore vcore 0 40f
cwire_pb pb 0 30f
cwire_pc pc 0 30f
Iprobe 0 vcore dc 0 ac 0

* open loop, the gates held at vhold with the test signal
Xopen vdd 0 vcoreo pbo pco nto vgate t0 t1 t2 t3 t4 t5 t6 refcore_open
cwire_vcoreo vcoreo 0 40f
cwire_pbo pbo 0 30f
cwire_pco pco 0 30f
Vhold vgate 0 dc {vhold} ac 0
.nodeset v(vcore)=0.85 v(vcoreo)=0.85 v(pb)={vdd - 0.65} v(pbo)={vdd - 0.65}

.control
set num_threads=1
save v(vdd) v(vcore) v(vcoreo) v(vgate) v(nt) v(pb) i(Vsup)

* closed-loop working point
op
let vcore_op = v(vcore)
let nt_mv = v(nt) * 1e3
let drive = v(vdd) - v(pb)
if drive lt 0.3
  echo "coreloop: the generator carries no current, no figure"
  quit 1
end
set vcore_keep = "$&vcore_op"
echo "vcore_v = $&vcore_op"
echo "nt_mv = $&nt_mv"

* impedance and capacitance of VCORE, loop closed
alter Iprobe acmag=1
ac dec 1 10 10
let y = 1 / v(vcore)
let z_mohm = real(v(vcore)) / 1e6
let c_pf = imag(y) / (2 * pi * 10) * 1e12
let tau_us = imag(y) / (2 * pi * 10) / real(y) * 1e6
echo "z_closed_mohm = $&z_mohm"
echo "c_vcore_pf = $&c_pf"
echo "tau_us = $&tau_us"

* loop gain with the gates held at the working VCORE
alterparam vhold=$vcore_keep
reset
op
let moved = abs(v(vcoreo) - v(vgate)) * 1e3
echo "open_shift_mv = $&moved"
alter Iprobe acmag=0
alter Vhold acmag=1
ac dec 1 1 1
let gain = real(v(vcoreo))
echo "loop_gain = $&gain"

* open-loop transfer over the gate voltage, where every crossing of vcoreo and vgate is a working point
dc Vhold 0.5 1.4 0.05
let excess = v(vcoreo) - v(vgate)
print v(vgate) excess
.endc
.end

UluTrimRef with a sampled-capacitor load on VREF
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64
.param precharge=0

* supply, reservoir and pins
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k
.include benches/trim_pins.inc

* sampling capacitor, 1 MHz from 10 us on
* Two transmission gates with non-overlapping phases of 480 ns: the capacitor takes the
* precharge level, then shares its charge with VREF, as the input of a converter would.
Csamp cs 0 1p
Vpre pre 0 {vdd*precharge}
Vsam sam 0 pulse(0 {vdd} 10.5u 2n 2n 476n 1u)
Vsamb samb 0 pulse({vdd} 0 10.5u 2n 2n 476n 1u)
Vchg chg 0 pulse(0 {vdd} 10u 2n 2n 476n 1u)
Vchgb chgb 0 pulse({vdd} 0 10u 2n 2n 476n 1u)
XSN vref sam cs 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP vref samb cs vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN pre chg cs 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP pre chgb cs vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vref) v(state) v(sam)

* refuse a dead generator
op
let vref_op = v(vref)
print vref_op
if v(state) lt 0.5
  echo "sampledload: the operating point has no working generator, no figure"
  quit 1
end
set vref_ref = "$&vref_op"

* each reservoir with the capacitor precharged to VSS and to VDD
foreach load 10 100
  foreach level 0 1
    alterparam precharge = $level
    reset
    alter Cload = {$load}p
    tran 5n 60u 0 20n
    meas tran state_min min v(state)
    meas tran vbefore avg v(vref) from=5u to=10u
    meas tran vmin min v(vref) from=50u to=60u
    meas tran vmax max v(vref) from=50u to=60u
    meas tran vmean avg v(vref) from=50u to=60u
    meas tran vsample find v(vref) at=59.97u
    if (state_min lt 0.5) or (abs(vbefore - $vref_ref) gt 1e-4)
      echo "sampledload: the run into $load pF did not hold its working state before sampling, no figure"
      quit 1
    end

    * droop, mean shift and the error left at the end of a sampling phase
    let droop = max(vbefore - vmin, vmax - vbefore) * 1e3
    let shift = (vmean - vbefore) * 1e3
    let error = (vsample - vbefore) * 1e3
    set pre = vss
    if $level eq 1
      set pre = vdd
    end
    echo "droop_{$load}p_{$pre}_mv = $&droop"
    echo "mean_shift_{$load}p_{$pre}_mv = $&shift"
    echo "sample_error_{$load}p_{$pre}_mv = $&error"
  end
end
.endc
.end

UluTrimRef buffer alone, offset and step response
.param ibias=0.53u
.param vin=0.9
.param cload=100p
.param step=0.1

* supply and bias copies of the generator's PB and PC
Vsup vdd 0 {vdd}
XPU au pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCU pb pc au vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb pb 0 {ibias}
XPC pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ipc pc 0 {ibias}

* follower with a step up and back
Vin inp 0 dc {vin} pulse({vin} {vin+step} 10u 100n 100n 40u 100u)
xbuf vdd 0 pb pc inp out out utr_buffer
Cload out 0 {cload}

.control
set num_threads=1
save v(out) v(inp) v(xbuf.g2) v(xbuf.s2)

* offset
op
let offset_mv = (v(out) - v(inp)) * 1e3
echo "offset_mv = $&offset_mv"

* step response
tran 10n 90u
meas tran base avg v(out) from=8u to=10u
meas tran top avg v(out) from=45u to=50u
meas tran peak max v(out) from=10u to=50u
meas tran low min v(out) from=50u to=90u
let height = top - base
let overshoot_pct = (peak - top) / height * 100
let undershoot_pct = (base - low) / height * 100
let rise_level = base + 0.9 * height
let fall_level = base + 0.1 * height
meas tran rise_at when v(out)=rise_level rise=1
meas tran fall_at when v(out)=fall_level fall=1
let rise_us = (rise_at - 10u) * 1e6
let fall_us = (fall_at - 50u) * 1e6
echo "overshoot_pct = $&overshoot_pct"
echo "undershoot_pct = $&undershoot_pct"
echo "rise_90pct_us = $&rise_us"
echo "fall_90pct_us = $&fall_us"
.endc
.end

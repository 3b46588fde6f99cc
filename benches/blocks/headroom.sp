UluTrimRef saturation margins of the bias and cascode devices
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=127

* supply, load and pins
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k
.include benches/trim_pins.inc

.control
set num_threads=1
op

* refuse a dead generator
if v(state) lt 0.5
  echo "headroom: the operating point has no working generator, no figure"
  quit 1
end
let vcore_v = v(xdut.vcore)
echo "vcore_v = $&vcore_v"

* margins in mV, |vds| less |vdsat|
let sat_ptat_xp3 = (abs(@m.xdut.xref.xptat.xp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xptat.xp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_ptat_xp3_mv = $&sat_ptat_xp3"
let sat_ptat_xc3 = (abs(@m.xdut.xref.xptat.xc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xptat.xc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_ptat_xc3_mv = $&sat_ptat_xc3"
let sat_ptat_xp4 = (abs(@m.xdut.xref.xptat.xp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xptat.xp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_ptat_xp4_mv = $&sat_ptat_xp4"
let sat_ptat_xc4 = (abs(@m.xdut.xref.xptat.xc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xptat.xc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_ptat_xc4_mv = $&sat_ptat_xc4"
let sat_ptat_xpb = (abs(@m.xdut.xref.xptat.xpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xptat.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_ptat_xpb_mv = $&sat_ptat_xpb"
let sat_ptat_xpc = (abs(@m.xdut.xref.xptat.xpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xptat.xpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_ptat_xpc_mv = $&sat_ptat_xpc"
let sat_ptat_xn4k = (abs(@m.xdut.xref.xptat.xn4k.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xptat.xn4k.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "sat_ptat_xn4k_mv = $&sat_ptat_xn4k"
let sat_ptat_xn3 = (abs(@m.xdut.xref.xptat.xn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xptat.xn3.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_ptat_xn3_mv = $&sat_ptat_xn3"
let sat_ptat_xn4a = (abs(@m.xdut.xref.xptat.xn4a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xptat.xn4a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_ptat_xn4a_mv = $&sat_ptat_xn4a"
let sat_ptat_xnbd = (abs(@m.xdut.xref.xptat.xnbd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xptat.xnbd.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_ptat_xnbd_mv = $&sat_ptat_xnbd"
let sat_ptat_xnbc = (abs(@m.xdut.xref.xptat.xnbc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xref.xptat.xnbc.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_ptat_xnbc_mv = $&sat_ptat_xnbc"
let sat_core_xp5 = (abs(@m.xdut.xref.xcore.xp5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xcore.xp5.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_core_xp5_mv = $&sat_core_xp5"
let sat_core_xc5 = (abs(@m.xdut.xref.xcore.xc5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref.xcore.xc5.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_core_xc5_mv = $&sat_core_xc5"
let sat_buffer_xpb = (abs(@m.xdut.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xpb_mv = $&sat_buffer_xpb"
let sat_buffer_xcb = (abs(@m.xdut.xbuf.xcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xcb_mv = $&sat_buffer_xcb"
let sat_buffer_xpv = (abs(@m.xdut.xbuf.xpv.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xpv.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xpv_mv = $&sat_buffer_xpv"
let sat_buffer_xcv = (abs(@m.xdut.xbuf.xcv.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xcv.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xcv_mv = $&sat_buffer_xcv"
let sat_buffer_xp3a = (abs(@m.xdut.xbuf.xp3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xp3a_mv = $&sat_buffer_xp3a"
let sat_buffer_xp4a = (abs(@m.xdut.xbuf.xp4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xp4a_mv = $&sat_buffer_xp4a"
let sat_buffer_xp6a = (abs(@m.xdut.xbuf.xp6a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp6a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xp6a_mv = $&sat_buffer_xp6a"
let sat_buffer_xnv = (abs(@m.xdut.xbuf.xnv.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xnv.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xnv_mv = $&sat_buffer_xnv"
let sat_buffer_xmra = (abs(@m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xmra_mv = $&sat_buffer_xmra"
let sat_buffer_xm1a = (abs(@m.xdut.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xm1a_mv = $&sat_buffer_xm1a"
let sat_buffer_xm2a = (abs(@m.xdut.xbuf.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xm2a_mv = $&sat_buffer_xm2a"
let sat_buffer_xmc1 = (abs(@m.xdut.xbuf.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xmc1_mv = $&sat_buffer_xmc1"
let sat_buffer_xmc2 = (abs(@m.xdut.xbuf.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "sat_buffer_xmc2_mv = $&sat_buffer_xmc2"
let sat_buffer_xnb = (abs(@m.xdut.xbuf.xnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xnb.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_buffer_xnb_mv = $&sat_buffer_xnb"
let sat_buffer_xnr1 = (abs(@m.xdut.xbuf.xnr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xnr1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_buffer_xnr1_mv = $&sat_buffer_xnr1"
let sat_buffer_xnt1 = (abs(@m.xdut.xbuf.xnt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xnt1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_buffer_xnt1_mv = $&sat_buffer_xnt1"
let sat_buffer_xns1a = (abs(@m.xdut.xbuf.xns1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns1a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_buffer_xns1a_mv = $&sat_buffer_xns1a"
let sat_buffer_xns2a = (abs(@m.xdut.xbuf.xns2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns2a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_buffer_xns2a_mv = $&sat_buffer_xns2a"
let sat_buffer_xn7a = (abs(@m.xdut.xbuf.xn7a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "sat_buffer_xn7a_mv = $&sat_buffer_xn7a"
.endc
.end

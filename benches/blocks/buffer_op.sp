UluTrimRef buffer operating point and saturation margins
.include ip/ulutrimref.spice
.include benches/working_state.inc
.param code=64

* supply, load and trim pins
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Cload vref 0 10p
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 vref pd ulutrimref
Rpd pd 0 1k
Ek0 k0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
Ek1 k1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
Ek2 k2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
Ek3 k3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
Ek4 k4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
Ek5 k5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
Ek6 k6 0 vdd 0 {floor(code/64)-2*floor(code/128)}
Rk0 k0 t0 1k
Rk1 k1 t1 1k
Rk2 k2 t2 1k
Rk3 k3 t3 1k
Rk4 k4 t4 1k
Rk5 k5 t5 1k
Rk6 k6 t6 1k

.control
set num_threads=1
op

* refuse a dead generator
let vcore_dc = v(xdut.vcore)
if v(state) lt 0.5
  echo "buffer_op: the operating point has no working generator, no figure"
  quit 1
end

* node voltages and offset
let offset = (v(vref) - v(xdut.vcore)) * 1e3
print v(xdut.vcore) v(vref) v(xdut.xbuf.tail) v(xdut.xbuf.rt) v(xdut.xbuf.s1) v(xdut.xbuf.s2) v(xdut.xbuf.vcn) v(xdut.xbuf.d1) v(xdut.xbuf.g2) v(xdut.xbuf.nb)
echo "offset_mv = $&offset"

* supply current of the buffer
let ibuf_ua = 1e6 * (abs(@m.xdut.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbuf.xpv.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbuf.xp3a.msky130_fd_pr__pfet_01v8_lvt[id]))
let ibuf_ua = ibuf_ua + 1e6 * (abs(@m.xdut.xbuf.xp3b.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbuf.xp4a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbuf.xp4b.msky130_fd_pr__pfet_01v8_lvt[id]))
let ibuf_ua = ibuf_ua + 1e6 * (abs(@m.xdut.xbuf.xp6a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbuf.xp6b.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbuf.xp6c.msky130_fd_pr__pfet_01v8_lvt[id]))
let ibuf_ua = ibuf_ua + 1e6 * (@m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbuf.xmrb.msky130_fd_pr__nfet_01v8_lvt[id])
echo "ibuf_ua = $&ibuf_ua"

* supply current of the other blocks; the generator and its cascode bias take what is left
let itot_ua = -1e6 * i(vsup)
let icore_ua = 1e6 * abs(@m.xdut.xref.xcore.xp5.msky130_fd_pr__pfet_01v8_lvt[id])
let istart_ua = 1e6 * (abs(@m.xdut.xstart.xrp0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstart.xcp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xstart.xip1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstart.xip2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstart.xsc.msky130_fd_pr__pfet_01v8_lvt[id]))
let iptat_ua = itot_ua - ibuf_ua - icore_ua - istart_ua
echo "itot_ua = $&itot_ua"
echo "icore_ua = $&icore_ua"
echo "istart_ua = $&istart_ua"
echo "iptat_ua = $&iptat_ua"

* saturation margin, |vds| less |vdsat|
let sat_xpb = abs(@m.xdut.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcb = abs(@m.xdut.xbuf.xcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xpv = abs(@m.xdut.xbuf.xpv.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xpv.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xp3a = abs(@m.xdut.xbuf.xp3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xp3b = abs(@m.xdut.xbuf.xp3b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp3b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xp4a = abs(@m.xdut.xbuf.xp4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xp4b = abs(@m.xdut.xbuf.xp4b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp4b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xp6a = abs(@m.xdut.xbuf.xp6a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp6a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xp6b = abs(@m.xdut.xbuf.xp6b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp6b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xp6c = abs(@m.xdut.xbuf.xp6c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xp6c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xnv = abs(@m.xdut.xbuf.xnv.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xnv.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xmra = abs(@m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xmrb = abs(@m.xdut.xbuf.xmrb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmrb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xm1a = abs(@m.xdut.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xm1b = abs(@m.xdut.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xm2a = abs(@m.xdut.xbuf.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xm2b = abs(@m.xdut.xbuf.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xmc1 = abs(@m.xdut.xbuf.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmc1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xmc2 = abs(@m.xdut.xbuf.xmc2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmc2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xnb = abs(@m.xdut.xbuf.xnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xnb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xnr1 = abs(@m.xdut.xbuf.xnr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xnr1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xnr2 = abs(@m.xdut.xbuf.xnr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xnr2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xnt1 = abs(@m.xdut.xbuf.xnt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xnt1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xnt2 = abs(@m.xdut.xbuf.xnt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xnt2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns1a = abs(@m.xdut.xbuf.xns1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns1a.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns1b = abs(@m.xdut.xbuf.xns1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns1b.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns1c = abs(@m.xdut.xbuf.xns1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns1c.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns1d = abs(@m.xdut.xbuf.xns1d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns1d.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns1e = abs(@m.xdut.xbuf.xns1e.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns1e.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns2a = abs(@m.xdut.xbuf.xns2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns2a.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns2b = abs(@m.xdut.xbuf.xns2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns2b.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns2c = abs(@m.xdut.xbuf.xns2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns2c.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns2d = abs(@m.xdut.xbuf.xns2d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns2d.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xns2e = abs(@m.xdut.xbuf.xns2e.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xns2e.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7a = abs(@m.xdut.xbuf.xn7a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7a.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7b = abs(@m.xdut.xbuf.xn7b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7b.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7c = abs(@m.xdut.xbuf.xn7c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7c.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7d = abs(@m.xdut.xbuf.xn7d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7d.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7e = abs(@m.xdut.xbuf.xn7e.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7e.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7f = abs(@m.xdut.xbuf.xn7f.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7f.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7g = abs(@m.xdut.xbuf.xn7g.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7g.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7h = abs(@m.xdut.xbuf.xn7h.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7h.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xn7i = abs(@m.xdut.xbuf.xn7i.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xn7i.msky130_fd_pr__nfet_01v8[vdsat])
print sat_xpb sat_xcb sat_xpv sat_xp3a sat_xp3b sat_xp4a sat_xp4b sat_xp6a sat_xp6b sat_xp6c sat_xnv
print sat_xmra sat_xmrb sat_xm1a sat_xm1b sat_xm2a sat_xm2b sat_xmc1 sat_xmc2 sat_xnb sat_xnr1 sat_xnr2 sat_xnt1
print sat_xnt2 sat_xns1a sat_xns1b sat_xns1c sat_xns1d sat_xns1e sat_xns2a sat_xns2b sat_xns2c sat_xns2d sat_xns2e sat_xn7a
print sat_xn7b sat_xn7c sat_xn7d sat_xn7e sat_xn7f sat_xn7g sat_xn7h sat_xn7i

* worst margin
let worst = 1
foreach margin sat_xpb sat_xcb sat_xpv sat_xp3a sat_xp3b sat_xp4a sat_xp4b sat_xp6a sat_xp6b sat_xp6c sat_xnv sat_xmra sat_xmrb sat_xm1a sat_xm1b sat_xm2a sat_xm2b sat_xmc1 sat_xmc2 sat_xnb sat_xnr1 sat_xnr2 sat_xnt1 sat_xnt2 sat_xns1a sat_xns1b sat_xns1c sat_xns1d sat_xns1e sat_xns2a sat_xns2b sat_xns2c sat_xns2d sat_xns2e sat_xn7a sat_xn7b sat_xn7c sat_xn7d sat_xn7e sat_xn7f sat_xn7g sat_xn7h sat_xn7i
  let this = $margin
  if this lt worst
    let worst = this
  end
end
echo "sat_margin_v = $&worst"
.endc
.end

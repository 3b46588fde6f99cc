UluTrimRef junction leakage of the MR and trim chains
* The chain bulks sit on Vbulk at 0 V, so its current is the leakage of every MR, base and segment
* junction. The branch current is the current of MR, read at its bottom.

* core with the chain bulks on a port of their own
.subckt refcore_bulk VDD VSS VCORE PB PC NT VB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
xptat VDD VSS VCORE PB PC vs utr_ptat
Vmr vs vstack 0
xmr VCORE vstack VSS VB utr_mr
xcore VDD VSS PB PC VCORE NT utr_core
xtrim VDD VSS VB VCORE NT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 utr_trim
.ends refcore_bulk

* supply, bulk source and pins
Vsup vdd 0 {vdd}
Vbulk vb 0 0
Xdut vdd 0 vcore pb pc nt vb t0 t1 t2 t3 t4 t5 t6 refcore_bulk
Ek0 k0 0 vdd 0 0
Ek1 k1 0 vdd 0 0
Ek2 k2 0 vdd 0 0
Ek3 k3 0 vdd 0 0
Ek4 k4 0 vdd 0 0
Ek5 k5 0 vdd 0 0
Ek6 k6 0 vdd 0 0
Rk0 k0 t0 1k
Rk1 k1 t1 1k
Rk2 k2 t2 1k
Rk3 k3 t3 1k
Rk4 k4 t4 1k
Rk5 k5 t5 1k
Rk6 k6 t6 1k
.nodeset v(vcore)=0.85 v(pb)={vdd - 0.65}

.control
set num_threads=1
save v(vdd) v(vcore) v(pb) v(nt) i(Vbulk) i(v.xdut.vmr)

* code 0
op
let leak0 = i(Vbulk) * 1e9
let branch0 = i(v.xdut.vmr) * 1e9
let share0 = leak0 / branch0 * 100
echo "code 0: bulk_na = $&leak0 branch_na = $&branch0 leak_percent = $&share0"

* code 64
alter Ek6 gain=1
op
let leak64 = i(Vbulk) * 1e9
let branch64 = i(v.xdut.vmr) * 1e9
let share64 = leak64 / branch64 * 100
echo "code 64: bulk_na = $&leak64 branch_na = $&branch64 leak_percent = $&share64"

* code 127
alter Ek0 gain=1
alter Ek1 gain=1
alter Ek2 gain=1
alter Ek3 gain=1
alter Ek4 gain=1
alter Ek5 gain=1
op
let leak127 = i(Vbulk) * 1e9
let branch127 = i(v.xdut.vmr) * 1e9
let share127 = leak127 / branch127 * 100
echo "code 127: bulk_na = $&leak127 branch_na = $&branch127 leak_percent = $&share127"
.endc
.end

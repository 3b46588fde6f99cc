UluTrimRef supply switch off current with PD high
.include ip/utr_power.spice

* supply, and PD high until 60 us
Vsup vdd 0 pwl(0 0 1u {vdd})
Vpd pd 0 pwl(0 0 1u {vdd} 60u {vdd} 60.01u 0)
Xdut vdd 0 pd vdda vref utr_power

* blocks on the rail, off while PD is high and about 25 uA once it falls
Crail vdda 0 10p
Rrail vdda 0 72k
Cload vref 0 100p

.control
set num_threads=1
save vdd vdda vref vsup#branch
tran 20n 80u

* off state, after the supply has settled
* The supply source carries the cell's whole VDD current, because PD has a source of its own.
meas tran idd_off avg i(vsup) from=40u to=60u
meas tran rail_off max v(vdda) from=40u to=60u
meas tran vref_off max v(vref) from=40u to=60u
let idd_off_na = -idd_off * 1e9
print idd_off_na rail_off vref_off
if rail_off gt 0.1
  echo "poweroff: the rail is not held low with PD high, no figure"
  quit 1
end

* switch on after PD falls
* A switch that does not conduct draws no current either, so the run is void without a working one.
meas tran rail_on avg v(vdda) from=75u to=80u
meas tran supply_on avg v(vdd) from=75u to=80u
let drop_on_mv = (supply_on - rail_on) * 1e3
print drop_on_mv
if drop_on_mv gt 100
  echo "poweroff: the switch does not bring the rail up once PD falls, no figure"
  quit 1
end
echo "idd_off_na = $&idd_off_na"
echo "drop_on_mv = $&drop_on_mv"
.endc
.end

onepeak_diff supply power with no photocurrent
.include photodiode.spice
.include ../circuits/onepeak_diff.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in_p in_n out_p out_n iref vpd in_n onepeak_diff
.param ipd=0
xpd in_p vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple_p out_p load_p 10n
rload_p load_p 0 50
ccouple_n out_n load_n 10n
rload_n load_n 0 50

.control
set num_threads=1

option gear
op
if v(in_p) < 0.3 or v(in_n) < 0.3
  echo "error: no operating point"
  quit 1
end
let op_power_mw = -1e3 * v(vcc) * i(vsupply)
print op_power_mw
save vcc i(vsupply)
tran 1n 2u
let supply_power = -v(vcc) * i(vsupply)
let supply_power_w = -1
meas tran supply_power_w avg supply_power from=1u to=2u
if supply_power_w <= 0
  echo "error: no supply power found"
  quit 1
end
let power_mw = 1e3 * supply_power_w
print power_mw
.endc
.end

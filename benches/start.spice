onepeak operating point for the solver start
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref onepeak
.param ipd=0
xpd in vcc photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50
.csparam start_ipd = {ipd}
.csparam start_is = {vbic_is}

.control
set num_threads=1

* solver start at this corner's temperature
alterparam start_temp = $temp
reset

op
if v(in) < 0.3
  echo "error: no operating point"
  quit 1
end
let temperature = $temp
let photocurrent = start_ipd
let hbt_is = start_is
write start.raw all
let start_in_v = v(in)
print start_in_v
.endc
.end

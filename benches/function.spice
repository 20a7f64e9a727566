onepeak function, 1 GHz tone through the whole circuit
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
.param ipd=1m
xpd in vpd photodiode dc={ipd} ac=0 amp=100u freq=1e9
ccouple out load 10n
rload load 0 50

.control
set num_threads=1

option gear
save v(load) @i.xpd.iphoto[current]
* 10 periods to settle from the operating point, 10 periods analysed
tran 2p 20n 0 2p
let iphoto = @i.xpd.iphoto[current]
write function.raw v(load) iphoto
.endc
.end

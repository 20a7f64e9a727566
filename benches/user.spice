onepeak in a deck written as a user would write it
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
xpd in vpd photodiode dc=1m ac=1
ccouple out load 10n
rload load 0 50

.control
op
let vin_v = v(in)
print vin_v
ac dec 20 1e6 10e9
meas ac zt_1ghz_dbohm find vdb(load) at=1e9
.endc
.end

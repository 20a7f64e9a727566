onepeak input-referred noise by contributor, .noise
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
.param ipd=0
xpd in vpd photodiode dc={ipd} ac=1 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

.control
set num_threads=1

* The last argument (points per summary) makes ngspice keep each device's
* contribution beside the totals.
noise v(load) i.xpd.iphoto lin 300 20e6 6e9 1
setplot noise1
write noise_contributors.raw all
.endc
.end

onepeak input-referred noise, .noise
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

noise v(load) i.xpd.iphoto lin 300 20e6 6e9
setplot noise1
write noise.raw inoise_spectrum
.endc
.end

onepeak_diff input-referred noise in the dummy mode, .noise
.include photodiode.spice
.include ../circuits/onepeak_diff.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in_p in_n out_p out_n iref vpd in_n onepeak_diff
.param ipd=0
xpd in_p vpd photodiode dc={ipd} ac=1 amp=0 freq=1e9
ccouple_p out_p load_p 10n
rload_p load_p 0 50
ccouple_n out_n load_n 10n
rload_n load_n 0 50

.control
set num_threads=1

noise v(load_p, load_n) i.xpd.iphoto lin 300 20e6 6e9
setplot noise1
write diff_noise.raw inoise_spectrum
.endc
.end

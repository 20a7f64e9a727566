onepeak_diff balanced mode, 300 uA tones at 1 GHz over 1 mA in antiphase
.include photodiode.spice
.include ../circuits/onepeak_diff.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
* balanced mode: a photodiode on each input, dummy port left open
xdut vcc 0 in_p in_n out_p out_n iref vpd dummy onepeak_diff
.param ipd=1m tone_amp=300u
xpd_p in_p vpd photodiode dc={ipd} ac=0 amp={tone_amp} freq=1e9
* antiphase by a negative amplitude, since the sin source has no phase here
xpd_n in_n vpd photodiode dc={ipd} ac=0 amp={-tone_amp} freq=1e9
ccouple_p out_p load_p 10n
rload_p load_p 0 50
ccouple_n out_n load_n 10n
rload_n load_n 0 50

.control
set num_threads=1

option gear
save v(load_p) v(load_n) v(in_p) v(in_n) @i.xpd_p.iphoto[current]
* t_end keeps this value when the operating point is lost and no time vector is left
let t_end = 0
tran 2p 20n 0 2p

let t_end = time[length(time) - 1]
if t_end < 20n - 1p
  echo "error: the transient stopped at $&t_end s"
  quit 1
end
if v(in_p)[0] < 0.3 or v(in_n)[0] < 0.3
  echo "error: no operating point"
  quit 1
end

let diff = v(load_p) - v(load_n)
let iphoto_p = @i.xpd_p.iphoto[current]
write diff_balanced.raw diff v(load_p) v(load_n) iphoto_p
.endc
.end

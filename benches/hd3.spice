onepeak third harmonic, 300 uA tone at 1 GHz over 1 mA
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref onepeak
.param ipd=1m
xpd in vcc photodiode dc={ipd} ac=0 amp=300u freq=1e9
ccouple out load 10n
rload load 0 50

.control
set num_threads=1
option gear
save v(load) @q.xdut.xopen.xcore.xq2a.qnpn13g2[ic] @q.xdut.xopen.xcore.xq2b.qnpn13g2[ic]
tran 2p 20n 0 2p
let q2_current = @q.xdut.xopen.xcore.xq2a.qnpn13g2[ic] + @q.xdut.xopen.xcore.xq2b.qnpn13g2[ic]
write hd3.raw v(load) q2_current
.endc
.end

onepeak cancellation loop gain, broken at ctl
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd fb fb opamp_out ctl level level onepeak_open
xpd in vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

* Middlebrook double injection between the op-amp output and ctl
vprobe opamp_out ctl dc 0 ac 0
iinject 0 opamp_out dc 0 ac 0

.control
set num_threads=1

save opamp_out ctl vprobe#branch
alter vprobe acmag=1
ac dec 50 1 10e9
let v_driver = v(opamp_out)
let v_load = v(ctl)
write dc_loop_voltage.raw v_driver v_load

alter vprobe acmag=0
alter iinject acmag=1
ac dec 50 1 10e9
let i_load = i(vprobe)
write dc_loop_current.raw i_load
.endc
.end

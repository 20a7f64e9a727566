onepeak fb servo loop gain, broken at level
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd fb fb ctl ctl servo_out level onepeak_open
xpd in vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

* Middlebrook double injection between the servo's output and level
vprobe servo_out level dc 0 ac 0
iinject 0 servo_out dc 0 ac 0

.control
set num_threads=1

save servo_out level vprobe#branch
alter vprobe acmag=1
ac dec 50 1 1e9
let v_driver = v(servo_out)
let v_load = v(level)
write servo_loop_voltage.raw v_driver v_load

alter vprobe acmag=0
alter iinject acmag=1
ac dec 50 1 1e9
let i_load = i(vprobe)
write servo_loop_current.raw i_load
.endc
.end

onepeak shunt feedback loop gain, broken at the follower output
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd follower fb ctl ctl servo_out level onepeak_open

* fb servo closed at DC only
* Its path from fb to the follower's base would otherwise join the shunt loop
* below 1 MHz. It has its own testbench.
lservo_dc servo_out level 1k
cservo_hold level 0 1
xpd in vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

* Middlebrook double injection between the follower's emitters and fb
vprobe follower fb dc 0 ac 0
iinject 0 follower dc 0 ac 0

.control
set num_threads=1

save follower fb vprobe#branch
alter vprobe acmag=1
ac dec 50 1e3 100e9
let v_driver = v(follower)
let v_load = v(fb)
write tia_loop_voltage.raw v_driver v_load

alter vprobe acmag=0
alter iinject acmag=1
ac dec 50 1e3 100e9
let i_load = i(vprobe)
write tia_loop_current.raw i_load
.endc
.end

onepeak_diff shunt feedback loop gains in the dummy mode, broken at each follower output
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak_diff.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
* dummy mode: in_n joined to the dummy, photocurrent on in_p only
xdut vcc 0 in_p in_n out_p out_n iref vpd in_n
+ follower_p fb_p ctl_p ctl_p servo_out_p level_p
+ follower_n fb_n ctl_n ctl_n servo_out_n level_n onepeak_diff_open

* fb servos closed at DC only
* Their path from fb to the follower's base would otherwise join the shunt loop
* below 1 MHz.
lservo_dc_p servo_out_p level_p 1k
cservo_hold_p level_p 0 1
lservo_dc_n servo_out_n level_n 1k
cservo_hold_n level_n 0 1

xpd in_p vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple_p out_p load_p 10n
rload_p load_p 0 50
ccouple_n out_n load_n 10n
rload_n load_n 0 50

* Middlebrook double injection between each follower's emitters and its fb
* 1 mohm in series with each probe
* With the probe alone between the two nodes the operating point was lost at
* fast_cold with 2 mA (a NaN temperature in the first Newton steps), where the
* closed circuit finds it without help.
vprobe_p follower_p probe_p dc 0 ac 0
rprobe_p probe_p fb_p 1m
iinject_p 0 follower_p dc 0 ac 0
vprobe_n follower_n probe_n dc 0 ac 0
rprobe_n probe_n fb_n 1m
iinject_n 0 follower_n dc 0 ac 0

.control
set num_threads=1

op
if v(in_p) < 0.3 or v(in_n) < 0.3
  echo "error: no operating point"
  quit 1
end

save follower_p probe_p vprobe_p#branch follower_n probe_n vprobe_n#branch

* channel p, with channel n's probe at zero
alter vprobe_p acmag=1
ac dec 50 1e3 100e9
let v_driver = v(follower_p)
let v_load = v(probe_p)
write diff_tia_loop_p_voltage.raw v_driver v_load

alter vprobe_p acmag=0
alter iinject_p acmag=1
ac dec 50 1e3 100e9
let i_load = i(vprobe_p)
write diff_tia_loop_p_current.raw i_load

* channel n, with channel p's probe at zero
alter iinject_p acmag=0
alter vprobe_n acmag=1
ac dec 50 1e3 100e9
let v_driver = v(follower_n)
let v_load = v(probe_n)
write diff_tia_loop_n_voltage.raw v_driver v_load

alter vprobe_n acmag=0
alter iinject_n acmag=1
ac dec 50 1e3 100e9
let i_load = i(vprobe_n)
write diff_tia_loop_n_current.raw i_load
.endc
.end

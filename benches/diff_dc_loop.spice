onepeak_diff cancellation loop gains in the dummy mode, broken at each ctl
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak_diff.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
* dummy mode: in_n joined to the dummy, photocurrent on in_p only
xdut vcc 0 in_p in_n out_p out_n iref vpd in_n
+ fb_p fb_p opamp_out_p ctl_p level_p level_p
+ fb_n fb_n opamp_out_n ctl_n level_n level_n onepeak_diff_open
xpd in_p vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple_p out_p load_p 10n
rload_p load_p 0 50
ccouple_n out_n load_n 10n
rload_n load_n 0 50

* Middlebrook double injection between each op-amp output and its ctl
vprobe_p opamp_out_p ctl_p dc 0 ac 0
iinject_p 0 opamp_out_p dc 0 ac 0
vprobe_n opamp_out_n ctl_n dc 0 ac 0
iinject_n 0 opamp_out_n dc 0 ac 0

.control
set num_threads=1

op
if v(in_p) < 0.3 or v(in_n) < 0.3
  echo "error: no operating point"
  quit 1
end

save opamp_out_p ctl_p vprobe_p#branch opamp_out_n ctl_n vprobe_n#branch

* channel p, with channel n's probe at zero
alter vprobe_p acmag=1
ac dec 50 1 10e9
let v_driver = v(opamp_out_p)
let v_load = v(ctl_p)
write diff_dc_loop_p_voltage.raw v_driver v_load

alter vprobe_p acmag=0
alter iinject_p acmag=1
ac dec 50 1 10e9
let i_load = i(vprobe_p)
write diff_dc_loop_p_current.raw i_load

* channel n, with channel p's probe at zero
alter iinject_p acmag=0
alter vprobe_n acmag=1
ac dec 50 1 10e9
let v_driver = v(opamp_out_n)
let v_load = v(ctl_n)
write diff_dc_loop_n_voltage.raw v_driver v_load

alter vprobe_n acmag=0
alter iinject_n acmag=1
ac dec 50 1 10e9
let i_load = i(vprobe_n)
write diff_dc_loop_n_current.raw i_load
.endc
.end

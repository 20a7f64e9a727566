onepeak cancellation loop gain without and with 2 mA of photocurrent, for their ratio
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}

* dark copy
iref_dark vcc iref_dark dc 100u
rref_dark vcc iref_dark 200k
xdark vcc 0 in_dark out_dark iref_dark vpd_dark fb_dark fb_dark opamp_dark ctl_dark level_dark level_dark onepeak_open
xpd_dark in_dark vpd_dark photodiode dc=0 ac=0 amp=0 freq=1e9
ccouple_dark out_dark load_dark 10n
rload_dark load_dark 0 50
vprobe_dark opamp_dark ctl_dark dc 0 ac 0
iinject_dark 0 opamp_dark dc 0 ac 0

* lit copy, 2 mA
iref_lit vcc iref_lit dc 100u
rref_lit vcc iref_lit 200k
xlit vcc 0 in_lit out_lit iref_lit vpd_lit fb_lit fb_lit opamp_lit ctl_lit level_lit level_lit onepeak_open
xpd_lit in_lit vpd_lit photodiode dc=2m ac=0 amp=0 freq=1e9
ccouple_lit out_lit load_lit 10n
rload_lit load_lit 0 50
vprobe_lit opamp_lit ctl_lit dc 0 ac 0
iinject_lit 0 opamp_lit dc 0 ac 0

.control
set num_threads=1

save opamp_dark ctl_dark vprobe_dark#branch opamp_lit ctl_lit vprobe_lit#branch
alter vprobe_dark acmag=1
alter vprobe_lit acmag=1
ac dec 50 100 100e6
let v_driver_dark = v(opamp_dark)
let v_load_dark = v(ctl_dark)
let v_driver_lit = v(opamp_lit)
let v_load_lit = v(ctl_lit)
write loop_tracking_voltage.raw v_driver_dark v_load_dark v_driver_lit v_load_lit

alter vprobe_dark acmag=0
alter vprobe_lit acmag=0
alter iinject_dark acmag=1
alter iinject_lit acmag=1
ac dec 50 100 100e6
let i_load_dark = i(vprobe_dark)
let i_load_lit = i(vprobe_lit)
write loop_tracking_current.raw i_load_dark i_load_lit
.endc
.end

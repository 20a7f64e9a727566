* onepeak top level

* blocks, with the shunt loop (follower to fb) and the cancellation loop
* (opamp_out to ctl) open, so that the loop testbenches can probe them
.subckt onepeak_open vcc gnd in out iref vpd follower fb opamp_out ctl
xcore vcc gnd in out cas bias_ef pref rep ctl follower fb onepeak_core
xbias vcc gnd iref cas bias_ef pref iop onepeak_bias
xlowpass_in in in_lp gnd onepeak_lowpass
xlowpass_rep rep rep_lp gnd onepeak_lowpass
xopamp vcc gnd in_lp rep_lp opamp_out iop onepeak_opamp
xfilter vcc gnd vpd onepeak_photodiode_filter

* wire load estimates on the nets between the drawn core and the blocks that
* stay schematic; in, out and fb come from the core's extraction
cwire_cas cas gnd 10f
cwire_rep rep gnd 5f
cwire_ctl ctl gnd 5f
cwire_vpd vpd gnd 20f
.ends onepeak_open

* both loops closed
.subckt onepeak vcc gnd in out iref vpd
xopen vcc gnd in out iref vpd fb fb ctl ctl onepeak_open
.ends onepeak

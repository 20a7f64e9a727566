* onepeak top level

* blocks, with the shunt loop (follower to fb) and the cancellation loop
* (opamp_out to ctl) open, so that the loop testbenches can probe them
.subckt onepeak_open vcc gnd in out iref follower fb opamp_out ctl
xcore vcc gnd in out cas bias_ef pref rep ctl follower fb onepeak_core
xbias vcc gnd iref cas bias_ef pref iop onepeak_bias
xlowpass_in in in_lp gnd onepeak_lowpass
xlowpass_rep rep rep_lp gnd onepeak_lowpass
xopamp vcc gnd in_lp rep_lp opamp_out iop onepeak_opamp

* wire load estimates, removed once the core is drawn
cwire_in in gnd 10f
cwire_out out gnd 20f
cwire_fb fb gnd 10f
cwire_cas cas gnd 10f
cwire_rep rep gnd 5f
cwire_ctl ctl gnd 5f
.ends onepeak_open

* both loops closed
.subckt onepeak vcc gnd in out iref
xopen vcc gnd in out iref fb fb ctl ctl onepeak_open
.ends onepeak

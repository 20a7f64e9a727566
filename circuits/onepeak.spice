* onepeak top level

* blocks, with the shunt loop (follower to fb), the cancellation loop (opamp_out
* to ctl) and the fb servo (servo_out to level) open, so that the loop
* testbenches can probe them
.subckt onepeak_open vcc gnd in out iref vpd follower fb opamp_out ctl servo_out level
xcore vcc gnd in out cas bias_ef pref rep ctl follower fb level onepeak_core
xbias vcc gnd iref cas bias_ef pref iop onepeak_bias
xlowpass_in in in_lp gnd onepeak_lowpass
xlowpass_rep rep rep_lp gnd onepeak_lowpass
xopamp vcc gnd in_lp rep_lp opamp_out iop onepeak_opamp
xservo vcc gnd fb in_lp servo_out pref onepeak_servo
xfilter vcc gnd vpd onepeak_photodiode_filter
xlimiter vcc gnd in fb rep pref onepeak_limiter

* wire load estimates on the nets between the drawn core and the blocks that
* stay schematic; in, out and fb come from the core's extraction, and the
* branches of in and fb to the limiter get an estimate of their own
cwire_cas cas gnd 10f
cwire_rep rep gnd 5f
cwire_ctl ctl gnd 5f
cwire_vpd vpd gnd 20f
cwire_level level gnd 5f
cwire_limiter_in in gnd 5f
cwire_limiter_fb fb gnd 5f
.ends onepeak_open

* every loop closed
.subckt onepeak vcc gnd in out iref vpd
xopen vcc gnd in out iref vpd fb fb ctl ctl level level onepeak_open
.ends onepeak

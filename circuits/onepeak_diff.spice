* onepeak_diff top level, the pseudo-differential version
* Channel p carries the photodiode. Channel n sees the dummy (dummy mode, in_n
* joined to dummy) or a second photodiode (balanced mode, dummy left open).

* blocks, with each channel's shunt loop, cancellation loop and fb servo open,
* so that the loop testbenches can probe them
.subckt onepeak_diff_open vcc gnd in_p in_n out_p out_n iref vpd dummy
+ follower_p fb_p opamp_out_p ctl_p servo_out_p level_p
+ follower_n fb_n opamp_out_n ctl_n servo_out_n level_n

* shared bias: cas and bias_ef for both cores, pref and iop for channel p
xbias vcc gnd iref cas bias_ef pref_p iop_p onepeak_bias
* pref and iop for channel n
xbranch_n gnd iref cas pref_n iop_n onepeak_bias_branch
xfilter vcc gnd vpd onepeak_photodiode_filter
xdummy vpd dummy onepeak_dummy

* channel p
xcore_p vcc gnd in_p out_p cas bias_ef pref_p rep_p ctl_p follower_p fb_p level_p onepeak_core
xlowpass_in_p in_p in_lp_p gnd onepeak_lowpass
xlowpass_rep_p rep_p rep_lp_p gnd onepeak_lowpass
xopamp_p vcc gnd in_lp_p rep_lp_p opamp_out_p iop_p onepeak_opamp
xservo_p vcc gnd fb_p in_lp_p servo_out_p pref_p onepeak_servo
xlimiter_p vcc gnd in_p fb_p rep_p pref_p onepeak_limiter

* channel n
xcore_n vcc gnd in_n out_n cas bias_ef pref_n rep_n ctl_n follower_n fb_n level_n onepeak_core
xlowpass_in_n in_n in_lp_n gnd onepeak_lowpass
xlowpass_rep_n rep_n rep_lp_n gnd onepeak_lowpass
xopamp_n vcc gnd in_lp_n rep_lp_n opamp_out_n iop_n onepeak_opamp
xservo_n vcc gnd fb_n in_lp_n servo_out_n pref_n onepeak_servo
xlimiter_n vcc gnd in_n fb_n rep_n pref_n onepeak_limiter

* wire load estimates, as in onepeak_open, each channel's own
* cas runs to both cores; vpd and dummy run from the filter to both inputs.
cwire_cas_p cas gnd 10f
cwire_cas_n cas gnd 10f
cwire_vpd vpd gnd 20f
cwire_dummy dummy gnd 5f
cwire_rep_p rep_p gnd 5f
cwire_rep_n rep_n gnd 5f
cwire_ctl_p ctl_p gnd 5f
cwire_ctl_n ctl_n gnd 5f
cwire_level_p level_p gnd 5f
cwire_level_n level_n gnd 5f
cwire_limiter_in_p in_p gnd 5f
cwire_limiter_in_n in_n gnd 5f
cwire_limiter_fb_p fb_p gnd 5f
cwire_limiter_fb_n fb_n gnd 5f
.ends onepeak_diff_open

* every loop closed
.subckt onepeak_diff vcc gnd in_p in_n out_p out_n iref vpd dummy
xopen vcc gnd in_p in_n out_p out_n iref vpd dummy fb_p fb_p ctl_p ctl_p level_p level_p
+ fb_n fb_n ctl_n ctl_n level_n level_n onepeak_diff_open
.ends onepeak_diff

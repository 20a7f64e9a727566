* onepeak top level

* solver start: temperature, set by each testbench from .temp, and a switch
* that the start-up testbench turns off for its near-zero supply
.param start_temp=27 start_on=1

* blocks, with the shunt loop (follower to fb) and the cancellation loop
* (opamp_out to ctl) open, so that the loop testbenches can probe them
.subckt onepeak_open vcc gnd in out iref follower fb opamp_out ctl
xcore vcc gnd in out cas bias_ef pref rep ctl follower fb onepeak_core
xbias vcc gnd iref cas bias_ef pref iop onepeak_bias
xlowpass_in in in_lp gnd onepeak_lowpass
xlowpass_rep rep rep_lp gnd onepeak_lowpass
xopamp vcc gnd in_lp rep_lp opamp_out iop onepeak_opamp

* wire load estimates on the nets between the drawn core and the blocks that
* stay schematic; in, out and fb come from the core's extraction
cwire_cas cas gnd 10f
cwire_rep rep gnd 5f
cwire_ctl ctl gnd 5f

* solver start from the circuit's own operating point
* Without it a mismatch sample or a corner can send Q1 into thermal runaway in
* the first Newton steps, and gmin and source stepping then fail.
.include onepeak_start.spice
.ends onepeak_open

* both loops closed
.subckt onepeak vcc gnd in out iref
xopen vcc gnd in out iref fb fb ctl ctl onepeak_open
.ends onepeak

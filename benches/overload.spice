onepeak recovery from overload, photocurrent step from 0 to 2 mA and back
.include ../circuits/onepeak.spice

* photodiode of photodiode.spice with a stepped photocurrent
.subckt photodiode_step anode cathode
cj cathode junction 150f
rs junction anode 20
iphoto cathode junction pwl(0 0 {t_on} 0 {t_on + t_edge} {i_step} {t_off} {i_step} {t_off + t_edge} 0)
.ends photodiode_step

* The light comes on after 3 us from the operating point at 0 mA, stays 10 us and goes off for 10 us.
.param t_on=3u t_edge=10n t_hold=10u i_step=2m
.param t_off={t_on + t_edge + t_hold}

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
xpd in vpd photodiode_step
ccouple out load 10n
rload load 0 50

.control
set num_threads=1

* times as in the .param lines above
let t_on = 3u
let t_edge = 10n
let t_hold = 10u
let t_off = t_on + t_edge + t_hold
let t_stop = t_off + t_edge + t_hold

* trtol=1 (default 7): the step follows the truncation error estimate without the
* default's allowance of 7. With the default, ngspice stops 2 to 5 ns into the
* rising edge at 85 C on a timestep too small in a Q1 or Q2 unit, a stall of the
* solver: with steps of 50 ps the same circuit runs through, and no node changes
* direction more than once.
option gear trtol=1
save in
save xdut.xopen.xcore.c2 xdut.xopen.xcore.e2
tran 2n $&t_stop 0 2n

let last = length(time) - 1
let t_end = time[last]
if t_end < t_stop - 1n
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

* value at the end of each window
let before_on = time lt t_on
let before_off = time lt t_off
let in_start = v(in)[floor(mean(before_on) * length(time) - 0.5)]
let in_on_final = v(in)[floor(mean(before_off) * length(time) - 0.5)]
let in_off_final = v(in)[last]

* The operating point must hold still before the step, or the run started elsewhere.
let moved = (time gt t_on - 1u) * before_on * abs(v(in) - in_start)
if vecmax(moved) > 2e-3
  echo "error: V(in) moved by more than 2 mV before the step"
  quit 1
end

* settling after each edge
* A window's last 3 us must lie inside the 2 mV band, or V(in) has not settled.
let window_on = (1 - before_on) * before_off
let window_off = 1 - before_off
let last_on = vecmax(window_on * (abs(v(in) - in_on_final) gt 2e-3) * time)
let last_off = vecmax(window_off * (abs(v(in) - in_off_final) gt 2e-3) * time)
if last_on > t_off - 3u
  echo "error: V(in) has not settled within 2 mV after the rising edge (last outside at $&last_on s)"
  quit 1
end
if last_off > t_stop - 3u
  echo "error: V(in) has not settled within 2 mV after the falling edge (last outside at $&last_off s)"
  quit 1
end
let settle_on_us = (last_on - t_on) / 1u
let settle_off_us = (last_off - t_off) / 1u

* excursions of V(in)
let in_peak_v = vecmax(window_on * v(in))
let in_dip_v = vecmin(v(in) + 10 * (1 - window_off))

* least Vce of Q2 at its terminals
* The extracted core's parallel units lose their instance names, so the units'
* internal Vce cannot be probed there.
let q2_vce_min_v = vecmin(v(xdut.xopen.xcore.c2) - v(xdut.xopen.xcore.e2))

print settle_on_us settle_off_us in_peak_v in_dip_v q2_vce_min_v
.endc
.end

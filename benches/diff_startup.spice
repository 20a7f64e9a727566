onepeak_diff start-up in the dummy mode, supply ramp with the photocurrent present
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak_diff.spice

* The ramp starts at 0.2 V, not 0 V: at zero current HBT self-heating can stall the solver.
vsupply vcc 0 pwl(0 0.2 1u {vdd})
iref_source vcc iref dc 100u
rref_source vcc iref 200k
* dummy mode: in_n joined to the dummy, photocurrent on in_p only
xdut vcc 0 in_p in_n out_p out_n iref vpd in_n onepeak_diff
xpd in_p vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple_p out_p load_p 10n
rload_p load_p 0 50
ccouple_n out_n load_n 10n
rload_n load_n 0 50

.control
set num_threads=1

* trtol=1 as in the single-ended start-up testbench
option gear trtol=1
save in_p in_n xdut.xopen.rep_p xdut.xopen.rep_n
* t_end keeps this value when the operating point is lost and no time vector is left
let t_end = 0
tran 2n 40u 0 2n

* A stopped transient still leaves vectors to measure.
let t_end = time[length(time) - 1]
if t_end < 40u - 1n
  echo "error: the transient stopped at $&t_end s"
  quit 1
end
let last = length(time) - 1

* each input must stay inside the band for the last 10 us, or it has not settled
let final_p = v(in_p)[last]
let last_outside_p = vecmax((abs(v(in_p) - final_p) gt 2e-3) * time)
if last_outside_p > 30u
  echo "error: in_p has not settled within 2 mV by 30 us (last outside at $&last_outside_p s)"
  quit 1
end
let final_n = v(in_n)[last]
let last_outside_n = vecmax((abs(v(in_n) - final_n) gt 2e-3) * time)
if last_outside_n > 30u
  echo "error: in_n has not settled within 2 mV by 30 us (last outside at $&last_outside_n s)"
  quit 1
end
let settle_p_us = (last_outside_p - 1u) / 1u
let settle_n_us = (last_outside_n - 1u) / 1u
let settle_us = settle_p_us
if settle_n_us > settle_p_us
  let settle_us = settle_n_us
end

* where each settled: Q1 biased like Qrep, not the loop at a rail
let in_rep_p_mv = 1000 * (final_p - v(xdut.xopen.rep_p)[last])
let in_rep_n_mv = 1000 * (final_n - v(xdut.xopen.rep_n)[last])
let in_rep_mv = in_rep_p_mv
if abs(in_rep_n_mv) > abs(in_rep_p_mv)
  let in_rep_mv = in_rep_n_mv
end
print final_p final_n settle_p_us settle_n_us settle_us in_rep_p_mv in_rep_n_mv in_rep_mv
.endc
.end

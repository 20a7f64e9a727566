onepeak start-up, supply ramp with the photocurrent present
.include photodiode.spice
.include ../circuits/onepeak.spice

* The ramp starts at 0.2 V, not 0 V: at zero current HBT self-heating can stall the solver.
vsupply vcc 0 pwl(0 0.2 1u {vdd})
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
xpd in vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

.control
set num_threads=1

* trtol=1 as in the overload testbench. With the default the extracted core stopped
* 0.38 us into the ramp at slow_hot with 2 mA, on a timestep too small in a tail unit.
option gear trtol=1
save in xdut.xopen.rep
tran 2n 40u 0 2n

* A stopped transient still leaves vectors to measure.
let t_end = time[length(time) - 1]
if t_end < 40u - 1n
  echo "error: the transient stopped at $&t_end s"
  quit 1
end
let final = v(in)[length(v(in)) - 1]
let outside = abs(v(in) - final) gt 2e-3
let last_outside = vecmax(outside * time)

* in must stay inside the band for the last 10 us, or it has not settled
if last_outside > 30u
  echo "error: in has not settled within 2 mV by 30 us (last outside at $&last_outside s)"
  quit 1
end
let settle_us = (last_outside - 1u) / 1u

* where it settled: Q1 biased like Qrep, not the loop at a rail
let last = length(v(in)) - 1
let in_rep_mv = 1000 * (v(in)[last] - v(xdut.xopen.rep)[last])
print final settle_us in_rep_mv
.endc
.end

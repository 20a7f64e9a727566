onepeak third harmonic, 300 uA tone at 1 GHz over 1 mA
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
.param ipd=1m tone_amp=300u
xpd in vpd photodiode dc={ipd} ac=0 amp={tone_amp} freq=1e9
ccouple out load 10n
rload load 0 50

* Q1 and Q2 replicas, held at the cell's node voltages
* Parallel units lose their names in the extracted netlist. Each copy has its own
* mismatch draw, so under mismatch it reads the current to about 10 %, but the
* ratio of swing to standing current not at all.
* Q1's copy is driven through clamps well above the operating point: plain
* copies heated to a NaN temperature in the Newton steps, and the operating
* point was lost. A run where a clamp is reached fails.
bq1_base q1_base 0 v = min(v(in), 1.05)
bq1_collector q1_collector 0 v = max(min(v(xdut.xopen.xcore.e2), 2.0), 0)
xreplica_q1a q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1b q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1c q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1d q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1e q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1f q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1g q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1h q1_collector q1_base 0 0 npn13G2 Nx=1
eq2_collector q2_collector 0 xdut.xopen.xcore.c2 0 1
eq2_base q2_base 0 xdut.xopen.cas 0 1
eq2_emitter q2_emitter 0 xdut.xopen.xcore.e2 0 1
xreplica_q2a q2_collector q2_base q2_emitter 0 npn13G2 Nx=1
xreplica_q2b q2_collector q2_base q2_emitter 0 npn13G2 Nx=1
xreplica_q2c q2_collector q2_base q2_emitter 0 npn13G2 Nx=1
xreplica_q2d q2_collector q2_base q2_emitter 0 npn13G2 Nx=1

.control
set num_threads=1

option gear
save v(load) v(in) v(xdut.xopen.xcore.e2) i(bq1_collector) i(eq2_collector)
tran 2p 20n 0 2p
meas tran in_max max v(in)
meas tran e2_max max v(xdut.xopen.xcore.e2)
if in_max > 1.0 or e2_max > 1.9
  echo "error: Q1's replica clamped"
  quit 1
end
let q1_current = -i(bq1_collector)
let q2_current = -i(eq2_collector)
write hd3.raw v(load) q1_current q2_current
.endc
.end

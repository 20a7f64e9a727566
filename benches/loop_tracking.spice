onepeak cancellation loop gain without and with 2 mA of photocurrent, for their ratio
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd fb fb opamp ctl level level onepeak_open
xpd in vpd photodiode dc=0 ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50
vprobe opamp ctl dc 0 ac 0
iinject 0 opamp dc 0 ac 0

.control
set num_threads=1

save opamp ctl vprobe#branch

* One copy, lit between the two pairs of runs. With the planted sink fault, a dark
* and a lit copy in one deck lost the operating point together at slow_cold, where
* each copy alone found it.
let photocurrent = 0
foreach light dark lit
  alter @i.xpd.iphoto[dc] = $&photocurrent

  alter vprobe acmag=1
  alter iinject acmag=0
  ac dec 50 100 100e6
  let v_driver = v(opamp)
  let v_load = v(ctl)
  write loop_tracking_{$light}_voltage.raw v_driver v_load

  alter vprobe acmag=0
  alter iinject acmag=1
  ac dec 50 100 100e6
  let i_load = i(vprobe)
  write loop_tracking_{$light}_current.raw i_load
  let photocurrent = 2e-3
end
.endc
.end

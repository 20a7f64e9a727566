onepeak transimpedance at 1 GHz across the DC photocurrent
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
.param ipd=0
xpd in vpd photodiode dc={ipd} ac=1 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

.control
set num_threads=1

save v(load)
set zt_max = -1000
set zt_min = 1000
foreach current 0 0.5e-3 1e-3 1.5e-3 2e-3
  alterparam ipd = $current
  reset
  op
  if v(in) < 0.3
    echo "error: no operating point at ipd $current A"
    quit 1
  end
  ac lin 1 1e9 1e9
  let zt_now = db(v(load))
  echo "ipd $current A: $&zt_now dBohm"
  if zt_now > $zt_max
    set zt_max = "$&zt_now"
  end
  if zt_now < $zt_min
    set zt_min = "$&zt_now"
  end
end
let zt_change_db = $zt_max - $zt_min
print zt_change_db
.endc
.end

onepeak supply rejection, vcc to the load
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 dc {vdd} ac 1
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
xpd in vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

.control
op
if v(in) < 0.3
  echo "error: no operating point"
  quit 1
end
save v(load)
ac dec 50 1e6 6e9
let gain_db = db(v(load))
let psrr_max_db = -1000
meas ac psrr_max_db max gain_db from=1e6 to=6e9
if psrr_max_db < -999
  echo "error: no supply gain found"
  quit 1
end
* meas keeps about six digits, so the peak sample is found within 10 udB
let at_peak = (gain_db - psrr_max_db) gt -1e-5
let f_psrr_max_mhz = vecmax(at_peak * real(frequency)) / 1e6
meas ac psrr_1mhz_db find gain_db at=1e6
print f_psrr_max_mhz
.endc
.end

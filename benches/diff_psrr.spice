onepeak_diff supply rejection in the dummy mode, vcc to the differential output
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak_diff.spice

vsupply vcc 0 dc {vdd} ac 1
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in_p in_n out_p out_n iref vpd in_n onepeak_diff
xpd in_p vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple_p out_p load_p 10n
rload_p load_p 0 50
ccouple_n out_n load_n 10n
rload_n load_n 0 50

.control
set num_threads=1

op
if v(in_p) < 0.3 or v(in_n) < 0.3
  echo "error: no operating point"
  quit 1
end
save v(load_p) v(load_n)
ac dec 50 1e6 6e9
let gain = v(load_p) - v(load_n)
write diff_psrr.raw gain v(load_p) v(load_n)
let gain_db = db(gain)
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
* each channel alone, for the record
meas ac psrr_p_max_db max vdb(load_p) from=1e6 to=6e9
meas ac psrr_n_max_db max vdb(load_n) from=1e6 to=6e9
print f_psrr_max_mhz
.endc
.end

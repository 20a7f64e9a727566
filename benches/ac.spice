onepeak transimpedance from the photodiode, .ac
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
xpd in vpd photodiode dc={ipd} ac=1 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

* extra capacitance at in for the f_high sweep (make cin_sweep), none in the rows
.param cin_extra=0
cextra in 0 {cin_extra}

.control
set num_threads=1

save v(load)
ac dec 50 1e3 50e9
write ac.raw v(load)

* the photodiode carries 1 A of signal, so V(load) reads in ohm
let zt_db = db(v(load))
let zt_1ghz_dbohm = -1000
let f_high_hz = -1
let f_low_hz = -1
let zt_max_dbohm = -1000
meas ac zt_1ghz_dbohm find zt_db at=1e9
let level = zt_1ghz_dbohm - 3
meas ac f_high_hz when zt_db=$&level fall=last from=1e9 to=50e9
meas ac f_low_hz when zt_db=$&level rise=last from=1e3 to=1e9
meas ac zt_max_dbohm max zt_db from=1e6 to=50e9

* a failed measure keeps the value set above
if zt_1ghz_dbohm < -999
  echo "error: no transimpedance at 1 GHz"
  quit 1
end
if f_high_hz < 0
  echo "error: no upper -3 dB point below 50 GHz"
  quit 1
end
if f_low_hz < 0
  echo "error: no lower -3 dB point above 1 kHz"
  quit 1
end
if zt_max_dbohm < -999
  echo "error: no maximum found"
  quit 1
end

let f_high_ghz = f_high_hz / 1e9
let f_low_mhz = f_low_hz / 1e6
let peaking_db = zt_max_dbohm - zt_1ghz_dbohm
let band = real(frequency) ge 1e6
* meas keeps about six digits, so the peak sample is found within 10 udB
let at_peak = (zt_db - zt_max_dbohm) gt -1e-5
let f_peak_ghz = vecmax(band * at_peak * real(frequency)) / 1e9
print f_high_ghz f_low_mhz peaking_db f_peak_ghz
.endc
.end

onepeak_diff differential transimpedance in the dummy mode, .ac
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak_diff.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
* dummy mode: in_n joined to the dummy, photocurrent on in_p only
xdut vcc 0 in_p in_n out_p out_n iref vpd in_n onepeak_diff
xpd in_p vpd photodiode dc={ipd} ac=1 amp=0 freq=1e9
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
ac dec 50 1e3 50e9
let zt = v(load_p) - v(load_n)
write diff_ac.raw zt

* the photodiode carries 1 A of signal, so the difference reads in ohm
let zt_db = db(zt)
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
* the dummy channel's share at 1 GHz, against the signal channel's
meas ac zt_n_1ghz_dbohm find vdb(load_n) at=1e9
print f_high_ghz f_low_mhz peaking_db
.endc
.end

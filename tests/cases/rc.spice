RC low-pass and band-pass for the measurement tests
* low-pass: 1 kohm into 15.9155 nF, pole at 10 kHz
vlow in 0 dc 0 ac 1
rlow in lowpass 1k
clow lowpass 0 15.9155n

* photodiode-like current into 200 ohm and 1 pF, coupled by 10 nF into 50 ohm
iband 0 node dc 0 ac 1
rband node 0 200
cband node 0 1p
ccouple node load 10n
rload load 0 50

.control
set num_threads=1
ac dec 50 1e3 1e11
write rc.raw v(lowpass) v(load)
.endc
.end

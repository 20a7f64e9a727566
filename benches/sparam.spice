onepeak S-parameters against the photodiode transimpedance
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

* Second copy as a two-port. The photodiode and its junction go, a DC source keeps the
* photocurrent, and a 1 F block keeps port 1's 50 ohm off the operating point.
* The coupling capacitor is inside the two-port, and port 2 stands in for the load resistor.
iref_port vcc iref_port dc 100u
rref_port vcc iref_port 200k
xdut_port vcc 0 in_port out_port iref_port vpd onepeak
idc_port vcc in_port dc {ipd}
cblock_port port1 in_port 1
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
ccouple_port out_port port2 10n
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

sp lin 300 20e6 6e9
write sparam.raw s_1_1 s_1_2 s_2_1 s_2_2
set appendwrite
save v(load)
ac lin 300 20e6 6e9
let zt = v(load)
write sparam.raw zt
.endc
.end

* onepeak op-amp testbench

.param vcm = 0.9
* plant: sink transconductance times the input node's DC impedance
.param plant = 0.35
* sink base voltage that the plant takes as its zero
.param vbase0 = 1.05

* loop: op-amp, ctl load, plant, low-pass on each input
vsupply vcc 0 {vdd}
ibias ibias 0 20u
xdut vcc 0 inp inn ctl ibias onepeak_opamp
xrctl ctl base 0 rppd w=1u l=7.5u
xcctl base 0 cap_cmim w=36.5u l=36.5u
ibase base 0 30u
eplant plant_out 0 vol = '{vcm} - {plant} * (v(base) - {vbase0})'
* Middlebrook voltage injection, exact because the plant source has no output impedance
vinject inject plant_out dc 0 ac 1
xlowpass_inp inject inp 0 onepeak_lowpass
vref ref 0 {vcm}
xlowpass_inn ref inn 0 onepeak_lowpass

* unity feedback, same load
vsupply_unity vcc_unity 0 {vdd}
ibias_unity ibias_unity 0 20u
vin_unity in_unity 0 {vcm}
xunity vcc_unity 0 in_unity inn_unity ctl_unity ibias_unity onepeak_opamp
vinject_unity inn_unity ctl_unity dc 0 ac 1
xrctl_unity ctl_unity base_unity 0 rppd w=1u l=7.5u
xcctl_unity base_unity 0 cap_cmim w=36.5u l=36.5u
ibase_unity base_unity 0 30u

* low-pass alone
vlowpass lowpass_in 0 dc 0 ac 1
xlowpass lowpass_in lowpass_out 0 onepeak_lowpass

* output swing, 50 mV of input overdrive either way
vsupply_high vcc_high 0 {vdd}
ibias_high ibias_high 0 20u
vinp_high inp_high 0 {vcm+0.05}
vinn_high inn_high 0 {vcm}
xhigh vcc_high 0 inp_high inn_high ctl_high ibias_high onepeak_opamp
xrctl_high ctl_high base_high 0 rppd w=1u l=7.5u
ibase_high base_high 0 30u
vsupply_low vcc_low 0 {vdd}
ibias_low ibias_low 0 20u
vinp_low inp_low 0 {vcm-0.05}
vinn_low inn_low 0 {vcm}
xlow vcc_low 0 inp_low inn_low ctl_low ibias_low onepeak_opamp

.control
set num_threads=1
option gear
op
let supply_ua = -1e6 * i(vsupply)
let offset_mv = 1000 * (v(inp) - v(inn))
let ctl_v = v(ctl)
let swing_low_v = v(ctl_low)
let swing_high_v = v(ctl_high)
print supply_ua offset_mv ctl_v swing_low_v swing_high_v

ac dec 40 1 1e9
let aop = v(ctl) / v(inp)
let loop = -v(plant_out) / v(inject)
let unity = -v(ctl_unity) / v(inn_unity)
let aop_db = db(aop)
let loop_db = db(loop)
let unity_db = db(unity)
let aop_deg = 180 / pi * cph(aop)
let loop_deg = 180 / pi * cph(loop)
let unity_deg = 180 / pi * cph(unity)
let lowpass = v(lowpass_out)
write opamp.raw aop lowpass
meas ac gain_db find aop_db at=1
meas ac lowpass_hz when vdb(lowpass_out)=-3.0103
meas ac gbw_hz when aop_db=0 fall=1
meas ac loop_fc_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg when loop_db=0 fall=1
meas ac unity_fc_hz when unity_db=0 fall=1
meas ac unity_phase find unity_deg when unity_db=0 fall=1
let gbw_mhz = gbw_hz / 1e6
let lowpass_mhz = lowpass_hz / 1e6
let loop_fc_mhz = loop_fc_hz / 1e6
let pm_loop_deg = 180 + loop_phase
let pm_unity_deg = 180 + unity_phase
print gain_db gbw_mhz loop_fc_mhz pm_loop_deg pm_unity_deg lowpass_mhz
.endc
.end

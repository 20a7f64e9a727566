* onepeak core block testbench, cancellation loop replaced by a bench servo

.param ipd = 0
.param ipref = 200u

vsupply vcc 0 {vdd}

* bias ports
* cas and bias_ef copy bench replicas of the bias cell's circuits, so they follow
* the corner as the real ones do: two Vbe plus 0.37 V, and a tail unit at 1/8 current.
ipref pref 0 {ipref}
icas_stack 0 cas_stack 80u
xqcas_top cas_stack cas_stack cas_mid 0 npn13G2 Nx=1
xqcas_bottom cas_mid cas_mid 0 0 npn13G2 Nx=1
ecas cas 0 vol = 'v(cas_stack) + 0.37'
ief 0 ef_replica 96u
xqef ef_replica ef_replica ef0 0 npn13G2 Nx=1
xref1 ef0 ef1 0 rppd w=1u l=1.6u
xref2 ef1 ef2 0 rppd w=1u l=1.6u
xref3 ef2 ef3 0 rppd w=1u l=1.6u
xref4 ef3 ef4 0 rppd w=1u l=1.6u
xref5 ef4 ef5 0 rppd w=1u l=1.6u
xref6 ef5 ef6 0 rppd w=1u l=1.6u
xref7 ef6 ef7 0 rppd w=1u l=1.6u
xref8 ef7 0 0 rppd w=1u l=1.6u
ebias_ef bias_ef 0 ef_replica 0 1

* ctl: a first guess that follows temperature and photocurrent, plus a trim that the
* servo below sets
bctl_guess ctl_guess 0 v = 0.894 - 1.1m * (temper - 27) + {130 * ipd}
vctl_trim ctl ctl_guess dc 0

* level shift held off
* In the whole circuit the servo sets level. Its DC loop beside the bench's own
* ctl steps lost the extracted core's operating point at some corners, and the
* shift only moves fb's DC level, which the transimpedance at 1 GHz hardly sees.
vlevel level 0 dc 0

* device under test
xfilter vcc 0 vpd onepeak_photodiode_filter
.include ../circuits/onepeak_photodiode_filter.spice
xpd in vpd photodiode dc={ipd} ac=1
xcore vcc 0 in out cas bias_ef pref rep ctl fb fb level onepeak_core
ccouple out load 10n
rload load 0 50

* replicas for currents that extraction hides
* Parallel units lose their instance names in the extracted netlist, so bench
* copies of Q1, Q2 and Qrep are held at the cell's node voltages and carry the
* same currents, self-heating included.
* Q1's and Qrep's copies are driven through clamps well above the operating
* point: plain copies heated to a NaN temperature in the Newton steps, and the
* operating point was lost. A run where a clamp is reached fails.
bq1_base q1_base 0 v = min(v(in), 1.05)
bq1_collector q1_collector 0 v = max(min(v(xcore.e2), 2.0), 0)
xreplica_q1a q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1b q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1c q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1d q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1e q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1f q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1g q1_collector q1_base 0 0 npn13G2 Nx=1
xreplica_q1h q1_collector q1_base 0 0 npn13G2 Nx=1
eq2_collector q2_collector 0 xcore.c2 0 1
eq2_base q2_base 0 cas 0 1
eq2_emitter q2_emitter 0 xcore.e2 0 1
xreplica_q2a q2_collector q2_base q2_emitter 0 npn13G2 Nx=1
xreplica_q2b q2_collector q2_base q2_emitter 0 npn13G2 Nx=1
xreplica_q2c q2_collector q2_base q2_emitter 0 npn13G2 Nx=1
xreplica_q2d q2_collector q2_base q2_emitter 0 npn13G2 Nx=1
bqrep_base qrep_base 0 v = min(v(rep), 1.05)
bqrep_collector qrep_collector 0 v = max(min(v(xcore.erep), 2.0), 0)
xreplica_qrep1 qrep_collector qrep_base 0 0 npn13G2 Nx=1
xreplica_qrep2 qrep_collector qrep_base 0 0 npn13G2 Nx=1
xreplica_qrep3 qrep_collector qrep_base 0 0 npn13G2 Nx=1
xreplica_qrep4 qrep_collector qrep_base 0 0 npn13G2 Nx=1

.include photodiode.spice
.csparam ipd_bench = {ipd}

.control
set num_threads=1


* servo: secant steps on the ctl trim until V(in) = V(rep), bounded
set trim_a = 0
set trim_b = 0.01
alter vctl_trim dc = $trim_a
op
let error = v(in) - v(rep)
set error_a = "$&error"
alter vctl_trim dc = $trim_b
op
let error = v(in) - v(rep)
set error_b = "$&error"
repeat 20
  let step = ($error_b) * ($trim_b - $trim_a) / (($error_b) - ($error_a))
  let trim = $trim_b - step
  set trim_a = $trim_b
  set error_a = $error_b
  set trim_b = "$&trim"
  alter vctl_trim dc = $trim_b
  op
  let error = v(in) - v(rep)
  set error_b = "$&error"
  if abs(error) < 2e-6
    break
  end
end
let servo_error_uv = (v(in) - v(rep)) * 1e6
echo "servo_error_uv = $&servo_error_uv"
if abs(servo_error_uv) > 100
  echo "error: the bench servo has not settled"
  quit 1
end
if v(in) > 1.0 or v(rep) > 1.0 or v(xcore.e2) > 1.9 or v(xcore.erep) > 1.9
  echo "error: a replica clamped"
  quit 1
end

* operating point
let q1_ic = -i(bq1_collector)
let q1_ib = -i(bq1_base)
let q2_ic = -i(eq2_collector)
let qrep_ic = -i(bqrep_collector)
* sink: the least internal Vce among its units, as the op testbench reads it
let sink_ic = 0
let sink_ib = 0
let sink_vce_v = 10
foreach unit 1 2 3 4 5 6 7 8
  let sink_ic = sink_ic + @q.xcore.xqsink{$unit}.qnpn13g2[ic]
  let sink_ib = sink_ib + @q.xcore.xqsink{$unit}.qnpn13g2[ib]
  let vce_unit = @q.xcore.xqsink{$unit}.qnpn13g2[vbe] - @q.xcore.xqsink{$unit}.qnpn13g2[vbc]
  if vce_unit < sink_vce_v
    let sink_vce_v = vce_unit
  end
end
let sink_ib_ua = 1e6 * sink_ib
let tail_ic = 0
foreach unit 1 2 3 4 5 6 7 8
  let tail_ic = tail_ic + @q.xcore.xqt{$unit}.qnpn13g2[ic]
end
let help_ic = @q.xcore.xqhelp.qnpn13g2[ic]
let i_rf = sink_ic + q1_ib - ipd_bench
* follower current by KCL at fb, the load being AC-coupled
let q3_ic = tail_ic + i_rf
let j_q1 = q1_ic / 8 / 0.063e-12 * 1e-9
let j_rep = qrep_ic / 4 / 0.063e-12 * 1e-9

let q1_ic_ma = 1e3 * q1_ic
let q1_vce_v = v(xcore.e2)
let q2_ic_ma = 1e3 * q2_ic
let q2_vce_v = v(xcore.c2) - v(xcore.e2)
let q3_ic_ma = 1e3 * q3_ic
let q3_vce_v = v(vcc) - v(fb)
let tail_ic_ma = 1e3 * tail_ic
let tail_vce_v = v(fb) - v(xcore.t1)
let qrep_ic_ma = 1e3 * qrep_ic
let qrep_vce_v = v(xcore.erep)
let qrep_cas_vce_v = v(xcore.crep) - v(xcore.erep)
let help_ic_ma = 1e3 * help_ic
let help_vce_v = v(xcore.chelp) - v(rep)
let sink_ic_ma = 1e3 * sink_ic
let i_rf_ma = 1e3 * i_rf
let j_q1_ma_um2 = j_q1
let j_rep_ma_um2 = j_rep
let v_in_v = v(in)
let v_ctl_v = v(ctl)
let v_cas_v = v(cas)
let v_bias_ef_v = v(bias_ef)
let v_pref_v = v(pref)
let supply_ma = -1e3 * i(vsupply)
let supply_mw = -v(vcc) * i(vsupply) * 1e3
echo "q1_ic_ma = $&q1_ic_ma"
echo "q1_vce_v = $&q1_vce_v"
echo "j_q1_ma_um2 = $&j_q1_ma_um2"
echo "j_rep_ma_um2 = $&j_rep_ma_um2"
echo "q2_ic_ma = $&q2_ic_ma"
echo "q2_vce_v = $&q2_vce_v"
echo "q3_ic_ma = $&q3_ic_ma"
echo "q3_vce_v = $&q3_vce_v"
echo "tail_ic_ma = $&tail_ic_ma"
echo "tail_vce_v = $&tail_vce_v"
echo "qrep_ic_ma = $&qrep_ic_ma"
echo "qrep_vce_v = $&qrep_vce_v"
echo "qrep_cas_vce_v = $&qrep_cas_vce_v"
echo "help_ic_ma = $&help_ic_ma"
echo "help_vce_v = $&help_vce_v"
echo "sink_ic_ma = $&sink_ic_ma"
echo "sink_vce_v = $&sink_vce_v"
echo "sink_ib_ua = $&sink_ib_ua"
echo "i_rf_ma = $&i_rf_ma"
echo "v_in_v = $&v_in_v"
echo "v_ctl_v = $&v_ctl_v"
echo "v_cas_v = $&v_cas_v"
echo "v_bias_ef_v = $&v_bias_ef_v"
echo "v_pref_v = $&v_pref_v"
echo "supply_ma = $&supply_ma"
echo "supply_mw = $&supply_mw"

* transimpedance into the load
ac dec 100 1e6 50e9
let zt = db(v(load))
meas ac zt_1ghz_dbohm find zt at=1e9
meas ac zt_max max zt from=1e6 to=50e9
let peaking_db = zt_max - zt_1ghz_dbohm
let zt_rel = zt - zt_1ghz_dbohm
meas ac f_high when zt_rel=-3 fall=last
let f_high_ghz = f_high / 1e9
echo "peaking_db = $&peaking_db"
echo "f_high_ghz = $&f_high_ghz"

* input-referred noise, linear grid
noise v(load) i.xpd.iphoto lin 300 20e6 6e9
setplot previous
let in_avg = sqrt(mean(inoise_spectrum^2))
let in_avg_pa = in_avg * 1e12
echo "in_avg_pa = $&in_avg_pa"
write core_noise.raw inoise_spectrum

* Model runs
* The gain from in to fb, taken as the ratio of the two node voltages, is the
* gain with in held by a voltage source, since the core sees only V(in).
ac dec 20 1e6 50e9
let gain = -v(fb) / v(in)
* current into the core through the photodiode's 20 ohm series resistance
let admittance = (v(xpd.junction) - v(in)) / (20 * v(in))
let divider = v(load) / v(fb)
write core_open.raw gain admittance divider

* ctl to in, the cancellation loop's plant
alter @i.xpd.iphoto[acmag] = 0
alter vctl_trim ac = 1
ac dec 20 1e3 1e9
let plant = -v(in) / v(ctl)
write core_plant.raw plant
alter vctl_trim ac = 0
.endc

.end

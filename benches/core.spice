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

* ctl: a first guess that follows temperature, plus a trim that the servo below sets
bctl_guess ctl_guess 0 v = 0.894 - 1.1m * (temper - 27)
vctl_trim ctl ctl_guess dc 0

* device under test
xpd in vcc photodiode dc={ipd} ac=1
xdut vcc 0 in out cas bias_ef pref rep ctl fb fb onepeak_core
ccouple out load 10n
rload load 0 50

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
let servo_error_uv = error * 1e6
echo "servo_error_uv = $&servo_error_uv"

* operating point
let q1_ic = 0
let q1_ib = 0
foreach unit a b c d e f g h
  let q1_ic = q1_ic + @q.xdut.xq1{$unit}.qnpn13g2[ic]
  let q1_ib = q1_ib + @q.xdut.xq1{$unit}.qnpn13g2[ib]
end
let q2_ic = @q.xdut.xq2a.qnpn13g2[ic] + @q.xdut.xq2b.qnpn13g2[ic]
let q3_ic = 0
foreach unit a b c d e f g h
  let q3_ic = q3_ic + @q.xdut.xq3{$unit}.qnpn13g2[ic]
end
let qrep_ic = 0
foreach unit 1 2 3 4 5 6 7 8
  let qrep_ic = qrep_ic + @q.xdut.xqrep{$unit}.qnpn13g2[ic]
end
let sink_ic = @q.xdut.xqsink.qnpn13g2[ic]
let sink_ib_ua = 1e6 * @q.xdut.xqsink.qnpn13g2[ib]
let tail_ic = 8 * @q.xdut.xqt1.qnpn13g2[ic]
let help_ic = @q.xdut.xqhelp.qnpn13g2[ic]
let i_rf = sink_ic + q1_ib - ipd_bench
let j_q1 = q1_ic / 8 / 0.063e-12 * 1e-9
let j_rep = qrep_ic / 8 / 0.063e-12 * 1e-9

let q1_ic_ma = 1e3 * q1_ic
let q1_vce_v = v(xdut.e2)
let q2_ic_ma = 1e3 * q2_ic
let q2_vce_v = v(xdut.c2) - v(xdut.e2)
let q3_ic_ma = 1e3 * q3_ic
let q3_vce_v = v(vcc) - v(fb)
let tail_ic_ma = 1e3 * tail_ic
let tail_vce_v = v(fb) - v(xdut.t1)
let qrep_ic_ma = 1e3 * qrep_ic
let qrep_vce_v = v(xdut.erep)
let qrep_cas_vce_v = v(xdut.crep) - v(xdut.erep)
let help_ic_ma = 1e3 * help_ic
let help_vce_v = v(xdut.chelp) - v(rep)
let sink_ic_ma = 1e3 * sink_ic
let sink_vce_v = v(in) - v(xdut.sink_emitter)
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
.endc

.end

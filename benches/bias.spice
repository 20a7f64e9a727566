* onepeak bias cell testbench

* follower tail collector, near fb
.param vfb = 1.5

* cell with its loads
vsupply vcc 0 {vdd}
iref vcc iref 100u
rref vcc iref 200k
xdut vcc 0 iref cas bias_ef pref iop onepeak_bias

* pref and iop pull on PMOS diodes like those in the core and the op-amp
vpref pref_diode pref 0
xmpref pref_diode pref_diode vcc vcc sg13_hv_pmos w=40u l=1u ng=4
viop iop_diode iop 0
xmiop iop_diode iop_diode vcc vcc sg13_hv_pmos w=20u l=2u ng=2

* cascode base current and decoupling
icas cas 0 20u
xccas cas 0 cap_cmim w=40u l=40u

* follower tail, 8 units
vtail tail 0 {vfb}
xqtail1 tail bias_ef et1 0 npn13G2 Nx=1
xqtail2 tail bias_ef et2 0 npn13G2 Nx=1
xqtail3 tail bias_ef et3 0 npn13G2 Nx=1
xqtail4 tail bias_ef et4 0 npn13G2 Nx=1
xqtail5 tail bias_ef et5 0 npn13G2 Nx=1
xqtail6 tail bias_ef et6 0 npn13G2 Nx=1
xqtail7 tail bias_ef et7 0 npn13G2 Nx=1
xqtail8 tail bias_ef et8 0 npn13G2 Nx=1
xrtail1 et1 0 0 rppd w=1u l=1.6u
xrtail2 et2 0 0 rppd w=1u l=1.6u
xrtail3 et3 0 0 rppd w=1u l=1.6u
xrtail4 et4 0 0 rppd w=1u l=1.6u
xrtail5 et5 0 0 rppd w=1u l=1.6u
xrtail6 et6 0 0 rppd w=1u l=1.6u
xrtail7 et7 0 0 rppd w=1u l=1.6u
xrtail8 et8 0 0 rppd w=1u l=1.6u

* same cell and loads under a 1 us supply ramp
vsupply_ramp vcc_ramp 0 pwl(0 0 1u {vdd})
iref_ramp vcc_ramp iref_ramp pwl(0 0 1u 100u)
rref_ramp vcc_ramp iref_ramp 200k
xramp vcc_ramp 0 iref_ramp cas_ramp bias_ef_ramp pref_ramp iop_ramp onepeak_bias
vpref_ramp pref_ramp_diode pref_ramp 0
xmpref_ramp pref_ramp_diode pref_ramp_diode vcc_ramp vcc_ramp sg13_hv_pmos w=40u l=1u ng=4
xmiop_ramp iop_ramp iop_ramp vcc_ramp vcc_ramp sg13_hv_pmos w=20u l=2u ng=2
icas_ramp cas_ramp 0 pwl(0 0 1u 20u)
xccas_ramp cas_ramp 0 cap_cmim w=40u l=40u
vtail_ramp tail_ramp 0 {vfb}
xqtail_ramp1 tail_ramp bias_ef_ramp et_ramp1 0 npn13G2 Nx=1
xqtail_ramp2 tail_ramp bias_ef_ramp et_ramp2 0 npn13G2 Nx=1
xqtail_ramp3 tail_ramp bias_ef_ramp et_ramp3 0 npn13G2 Nx=1
xqtail_ramp4 tail_ramp bias_ef_ramp et_ramp4 0 npn13G2 Nx=1
xqtail_ramp5 tail_ramp bias_ef_ramp et_ramp5 0 npn13G2 Nx=1
xqtail_ramp6 tail_ramp bias_ef_ramp et_ramp6 0 npn13G2 Nx=1
xqtail_ramp7 tail_ramp bias_ef_ramp et_ramp7 0 npn13G2 Nx=1
xqtail_ramp8 tail_ramp bias_ef_ramp et_ramp8 0 npn13G2 Nx=1
xrtail_ramp1 et_ramp1 0 0 rppd w=1u l=1.6u
xrtail_ramp2 et_ramp2 0 0 rppd w=1u l=1.6u
xrtail_ramp3 et_ramp3 0 0 rppd w=1u l=1.6u
xrtail_ramp4 et_ramp4 0 0 rppd w=1u l=1.6u
xrtail_ramp5 et_ramp5 0 0 rppd w=1u l=1.6u
xrtail_ramp6 et_ramp6 0 0 rppd w=1u l=1.6u
xrtail_ramp7 et_ramp7 0 0 rppd w=1u l=1.6u
xrtail_ramp8 et_ramp8 0 0 rppd w=1u l=1.6u

.control
set num_threads=1
option gear
op
let supply_ua = -1e6 * i(vsupply)
let cas_v = v(cas)
let bias_ef_v = v(bias_ef)
let pref_ua = 1e6 * i(vpref)
let iop_ua = 1e6 * i(viop)
let tail_ma = -1e3 * i(vtail)
let pref_v = v(pref)
let iop_v = v(iop)

* HBT Vce
let vce_ref = v(iref) - v(xdut.eref)
let vce_pref = v(xdut.cpref) - v(xdut.epref)
let vce_iop = v(xdut.ciop) - v(xdut.eiop)
let vce_feed = v(xdut.cfeed) - v(xdut.efeed)
let vce_cas = v(cas) - v(xdut.ecas)
let vce_cas_diode = v(xdut.ecas)
let vce_cas_sink = v(xdut.bcas) - v(xdut.ecas_sink)
let vce_ef = v(xdut.ef_collector) - v(xdut.eef0)
let vce_ef_follower = v(xdut.ef_supply) - v(bias_ef)
let vce_ef_bleed = v(bias_ef) - v(xdut.eef_bleed)
compose vce_all values $&vce_ref $&vce_pref $&vce_iop $&vce_feed $&vce_cas $&vce_cas_diode $&vce_cas_sink $&vce_ef $&vce_ef_follower $&vce_ef_bleed
let vce_max_v = vecmax(vce_all)
let vce_min_v = vecmin(vce_all)
print supply_ua cas_v bias_ef_v pref_ua iop_ua tail_ma pref_v iop_v vce_max_v vce_min_v
print vce_ref vce_pref vce_iop vce_feed vce_cas vce_cas_diode vce_cas_sink vce_ef vce_ef_follower vce_ef_bleed

* start-up: outputs 20 us after the ramp against the operating point, and the time cas takes to reach 99 %
let target = 0.99 * cas_v
set target = "$&target"
tran 10n 21u
meas tran cas_ramp_v find v(cas_ramp) at=21u
meas tran bias_ef_ramp_v find v(bias_ef_ramp) at=21u
meas tran pref_ramp_a find i(vpref_ramp) at=21u
let startup_cas_err_mv = 1000 * (cas_ramp_v - op1.cas_v)
let startup_ef_err_mv = 1000 * (bias_ef_ramp_v - op1.bias_ef_v)
let startup_pref_err_ua = 1e6 * pref_ramp_a - op1.pref_ua
meas tran cas_rise_s when v(cas_ramp)=$target rise=1
let cas_rise_us = 1e6 * cas_rise_s
print startup_cas_err_mv startup_ef_err_mv startup_pref_err_ua cas_rise_us
.endc
.end

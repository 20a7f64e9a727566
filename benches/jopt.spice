* onepeak input device noise against collector current density

.param ipd = 0
* Q1's collector voltage and the sink's base voltage at the typical operating point
.param vce_q1 = 1.02
.param vsink_base = 0.91

vsupply vcc 0 {vdd}

* Sweep circuit: Q1's eight units in the input network as drawn in the core. The
* collector sits on a bench source at Q1's operating Vce, which stands in for the
* cascode emitter as an AC ground, and the noise is read as Q1's collector current.
xpd sweep_in vpd photodiode dc={ipd} ac=1
xq1a q1c sweep_in 0 0 npn13G2 Nx=1
xq1b q1c sweep_in 0 0 npn13G2 Nx=1
xq1c q1c sweep_in 0 0 npn13G2 Nx=1
xq1d q1c sweep_in 0 0 npn13G2 Nx=1
xq1e q1c sweep_in 0 0 npn13G2 Nx=1
xq1f q1c sweep_in 0 0 npn13G2 Nx=1
xq1g q1c sweep_in 0 0 npn13G2 Nx=1
xq1h q1c sweep_in 0 0 npn13G2 Nx=1
vq1c q1c 0 {vce_q1}
hsense sense 0 vq1c 1
xrf sweep_fb sweep_in 0 rppd w=2u l=4.8u
xrpull vcc sweep_in 0 rppd w=0.5u l=5.6u

* sink as drawn, for its capacitance at the input
* Its noise is in every point's total, but it does not move with Q1's density.
xqsink1 sweep_in sink_base sink_emitter1 0 npn13G2 Nx=1
xrsink1 sink_emitter1 0 0 rppd w=1u l=3.19u
xqsink2 sweep_in sink_base sink_emitter2 0 npn13G2 Nx=1
xrsink2 sink_emitter2 0 0 rppd w=1u l=3.19u
xqsink3 sweep_in sink_base sink_emitter3 0 npn13G2 Nx=1
xrsink3 sink_emitter3 0 0 rppd w=1u l=3.19u
xqsink4 sweep_in sink_base sink_emitter4 0 npn13G2 Nx=1
xrsink4 sink_emitter4 0 0 rppd w=1u l=3.19u
xqsink5 sweep_in sink_base sink_emitter5 0 npn13G2 Nx=1
xrsink5 sink_emitter5 0 0 rppd w=1u l=3.19u
xqsink6 sweep_in sink_base sink_emitter6 0 npn13G2 Nx=1
xrsink6 sink_emitter6 0 0 rppd w=1u l=3.19u
xqsink7 sweep_in sink_base sink_emitter7 0 npn13G2 Nx=1
xrsink7 sink_emitter7 0 0 rppd w=1u l=3.19u
xqsink8 sweep_in sink_base sink_emitter8 0 npn13G2 Nx=1
xrsink8 sink_emitter8 0 0 rppd w=1u l=3.19u
xrctl sweep_ctl sink_base 0 rppd w=0.5u l=11.25u
xcsink sink_base 0 cap_cmim w=36.5u l=36.5u
vctl sweep_ctl 0 {vsink_base}

* DC servo on the far end of R_F
* It sets Q1's collector current to the target and is open at every noise frequency.
itarget 0 servo dc 1m
fservo 0 servo vq1c 1
cservo servo 0 1
efb sweep_fb 0 servo 0 1
.nodeset v(servo)=1.3

* Whole circuit, for the density that the design sets
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
ccouple out load 10n
rload load 0 50
.include ../circuits/onepeak.spice

* Q1 cannot be probed inside the cell, so a bench copy of its eight units is held
* at the same base and collector voltages as Q1. It then carries Q1's collector
* current, self-heating included.
erep_base rep_base 0 in 0 1
erep_collector rep_collector 0 xdut.xopen.xcore.e2 0 1
xr1 rep_collector rep_base 0 0 npn13G2 Nx=1
xr2 rep_collector rep_base 0 0 npn13G2 Nx=1
xr3 rep_collector rep_base 0 0 npn13G2 Nx=1
xr4 rep_collector rep_base 0 0 npn13G2 Nx=1
xr5 rep_collector rep_base 0 0 npn13G2 Nx=1
xr6 rep_collector rep_base 0 0 npn13G2 Nx=1
xr7 rep_collector rep_base 0 0 npn13G2 Nx=1
xr8 rep_collector rep_base 0 0 npn13G2 Nx=1

.include photodiode.spice

.control
set num_threads=1

set appendwrite

* design point
op
let design_ic = -i(erep_collector)
let design_vce = v(xdut.xopen.xcore.e2)
settype notype design_ic design_vce
write jopt_design.raw design_ic design_vce
destroy all

* 15 points from 0.1 to 3 mA a unit, logarithmic
foreach point 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let target = 8 * 0.1e-3 * 30^(($point - 1) / 14)
  alter itarget dc = target
  op
  let q1_ic = -i(vq1c)
  settype notype q1_ic
  write jopt_point_{$point}.raw q1_ic
  noise v(sense) i.xpd.iphoto lin 300 20e6 6e9
  setplot previous
  write jopt_point_{$point}.raw inoise_spectrum
  destroy all
end
.endc

.end

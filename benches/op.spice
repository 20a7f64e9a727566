onepeak operating point
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
xpd in vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

* replica of one Qrep cascode unit, held at the cell's node voltages
* Parallel units lose their names in the extracted netlist. A copy of Q1 for its
* base current was tried here too, and its self-heating lost the operating point
* at some corners and samples even behind clamps, so V(fb) - V(in) stands in
* for R_F's current.
ecascode_collector cascode_collector 0 xdut.xopen.xcore.crep 0 1
ecascode_base cascode_base 0 xdut.xopen.cas 0 1
ecascode_emitter cascode_emitter 0 xdut.xopen.xcore.erep 0 1
xreplica_cascode cascode_collector cascode_base cascode_emitter 0 npn13G2 Nx=1

.control
set num_threads=1

op
if v(in) < 0.3
  echo "error: no operating point"
  quit 1
end

* every HBT's Vce comes from the post script, which reads the cells
write op.raw all

* sink: current of its 8 units, and the least internal Vce among them
let sink_a = 0
let sink_vce_v = 10
foreach unit 1 2 3 4 5 6 7 8
  let sink_a = sink_a + @q.xdut.xopen.xcore.xqsink{$unit}.qnpn13g2[ic]
  let vce_unit = @q.xdut.xopen.xcore.xqsink{$unit}.qnpn13g2[vbe] - @q.xdut.xopen.xcore.xqsink{$unit}.qnpn13g2[vbc]
  if vce_unit < sink_vce_v
    let sink_vce_v = vce_unit
  end
end
let sink_ma = 1e3 * sink_a
let qrep_cascode_base_pct = 100 * i(ecascode_base) / i(ecascode_collector)
let clamp_ua = 1e6 * @q.xdut.xopen.xcore.xqclamp_top.qnpn13g2[ic]
let rf_mv = 1e3 * (v(xdut.fb) - v(in))
let in_v = v(in)
* reverse bias across the photodiode's junction
let pd_reverse_v = v(vpd) - v(xpd.junction)
let out_dc_mv = 1e3 * v(out)
print sink_ma sink_vce_v rf_mv in_v pd_reverse_v out_dc_mv qrep_cascode_base_pct clamp_ua
.endc
.end

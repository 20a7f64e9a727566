onepeak operating point
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref onepeak
xpd in vcc photodiode dc={ipd} ac=0 amp=0 freq=1e9
ccouple out load 10n
rload load 0 50

.control
set num_threads=1
op
if v(in) < 0.3
  echo "error: no operating point"
  quit 1
end

* every HBT's Vce comes from the post script, which reads the cells
write op.raw all

let sink_ma = 1e3 * @q.xdut.xopen.xcore.xqsink.qnpn13g2[ic]
let sink_vce_v = @q.xdut.xopen.xcore.xqsink.qnpn13g2[vbe] - @q.xdut.xopen.xcore.xqsink.qnpn13g2[vbc]
let q1_base = 0
foreach unit a b c d e f g h
  let q1_base = q1_base + @q.xdut.xopen.xcore.xq1{$unit}.qnpn13g2[ib]
end
* R_F's current by KCL at in, so it does not depend on R_F's value
let irf_ma = 1e3 * (@q.xdut.xopen.xcore.xqsink.qnpn13g2[ic] + q1_base - @i.xpd.iphoto[dc])
let in_v = v(in)
let out_dc_mv = 1e3 * v(out)
print sink_ma sink_vce_v irf_ma in_v out_dc_mv
.endc
.end

onepeak_diff operating point in the dummy mode
.include photodiode.spice
.param ipd=0
.include ../circuits/onepeak_diff.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
* dummy mode: in_n joined to the dummy, photocurrent on in_p only
xdut vcc 0 in_p in_n out_p out_n iref vpd in_n onepeak_diff
xpd in_p vpd photodiode dc={ipd} ac=0 amp=0 freq=1e9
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

* every HBT's Vce comes from the post script, which reads the cells
write diff_op.raw all
.endc
.end

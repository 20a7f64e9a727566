* onepeak fb servo: holds V(fb) at 1.13 times V(in) through the level shift
.subckt onepeak_servo vcc gnd fb in level pref

* fb divider, 13 and 100 kohm: the servo settles where fb / 1.13 equals in
* About 0.11 V across R_F, 0.16 mA. A larger share would take the shift to
* zero at slow_cold, where the servo must still hold some current.
xrsense_top fb sense gnd rppd w=0.5u l=24.88u
xrsense_bottom sense gnd gnd rppd w=0.5u l=192.19u

* tail, 1 uA from the core's PMOS mirror
xmtail tail pref vcc vcc sg13_hv_pmos w=1u l=5u ng=1

* input pair, 50 kohm degeneration a side
* Degeneration sets the integrator's transconductance near 4 uS, so the servo
* crosses over near 50 kHz, well under the cancellation loop.
xrdegeneration_sense tail source_sense gnd rppd w=0.5u l=96.04u
xrdegeneration_in tail source_in gnd rppd w=0.5u l=96.04u
xmsense mirror sense source_sense vcc sg13_hv_pmos w=4u l=2u ng=1
xmin integrator in source_in vcc sg13_hv_pmos w=4u l=2u ng=1

* mirror load
xmmirror_diode mirror mirror gnd gnd sg13_hv_nmos w=2u l=4u ng=1
xmmirror_out integrator mirror gnd gnd sg13_hv_nmos w=2u l=4u ng=1

* integrator, 7.3 pF
xcintegrator integrator gnd cap_cmim w=70u l=70u

* supply feedforward to the shift's gate, 500 kohm and 1 pF
* Above about 300 kHz the gate follows vcc, so the shift sinks the ripple that R_L
* puts on c2 and the follower's base holds still. Without it c2 follows vcc
* wherever the cancellation loop pins V(in), and the two channels of onepeak_diff
* hand over at different frequencies when only one is lit.
xrfeed integrator level gnd rhigh w=0.5u l=154u
xcfeed level vcc cap_cmim w=26u l=26u
.ends onepeak_servo

* onepeak core: input stage, follower, bias device and cancellation sink
.subckt onepeak_core vcc gnd in out cas bias_ef pref rep ctl follower fb level
* follower and fb are one net, joined on the top level, so that a testbench
* can break the shunt loop there without an ideal source inside the cell

* input device, 8 units at J_opt (0.40 mA each, 6.3 mA/um2)
* Separate unit instances, never m, so each gets its own mismatch draw.
xq1a e2 in gnd gnd npn13G2 Nx=1
xq1b e2 in gnd gnd npn13G2 Nx=1
xq1c e2 in gnd gnd npn13G2 Nx=1
xq1d e2 in gnd gnd npn13G2 Nx=1
xq1e e2 in gnd gnd npn13G2 Nx=1
xq1f e2 in gnd gnd npn13G2 Nx=1
xq1g e2 in gnd gnd npn13G2 Nx=1
xq1h e2 in gnd gnd npn13G2 Nx=1

* cascode, 4 units at 0.45 mA
* At 0.9 mA a unit on two units the tone swung Q2 from 0.35 to 1.47 mA a unit at
* slow_hot, and its transit time moved with it.
xq2a c2 cas e2 gnd npn13G2 Nx=1
xq2b c2 cas e2 gnd npn13G2 Nx=1
xq2c c2 cas e2 gnd npn13G2 Nx=1
xq2d c2 cas e2 gnd npn13G2 Nx=1

* load, 180 ohm, with the bleed below
* I_RL*R_L is 0.36 V. More costs the sink its standing current at slow_cold
* under mismatch, less costs HD3 through the loop gain and Q2's current.
xrl vcc c2 gnd rppd w=6u l=3.89u

* follower level shift, 2.5 kohm bypassed by 1 pF
* The servo's current through it lowers fb until R_F carries about 0.11 V, so
* the sink's standing current no longer follows supply and temperature. The
* capacitor keeps the follower's base on c2 above a few MHz, and 1 pF against
* the follower's own 40 fF or so loses 4 % of the gain.
xrshift c2 follower_base gnd rppd w=1u l=9.38u
xcshift c2 follower_base cap_cmim w=26u l=26u
* shift sink, up to 0.25 mA, gate from the servo
xmshift follower_base level shift_source gnd sg13_hv_nmos w=20u l=1u ng=4
xrshift_source shift_source gnd gnd rppd w=1u l=4.57u

* follower, 8 units at 0.6 mA
* Sixteen units at 0.3 mA drew 0.5 mW more and lost 6 dB of HD3 in the worst
* mismatch sample at slow_hot.
xq3a follower_collector follower_base follower gnd npn13G2 Nx=1
xq3b follower_collector follower_base follower gnd npn13G2 Nx=1
xq3c follower_collector follower_base follower gnd npn13G2 Nx=1
xq3d follower_collector follower_base follower gnd npn13G2 Nx=1
xq3e follower_collector follower_base follower gnd npn13G2 Nx=1
xq3f follower_collector follower_base follower gnd npn13G2 Nx=1
xq3g follower_collector follower_base follower gnd npn13G2 Nx=1
xq3h follower_collector follower_base follower gnd npn13G2 Nx=1

* follower collector drop, 40 ohm, 0.2 V at 5 mA
* With fb shifted down, the follower's Vce would reach 1.7 V at 2.625 V and 85 C.
xrfollower_collector vcc follower_collector gnd rppd w=12u l=1.6u

* follower tail, 8 units of npn13G2 Nx=1 over rppd w=1u l=1.6u (480 ohm), 0.6 mA each
* The rppd drops 0.3 V, so no tail Vce reaches 1.6 V when the follower output
* rises at fast_hot.
xqt1 follower bias_ef t1 gnd npn13G2 Nx=1
xrt1 t1 gnd gnd rppd w=1u l=1.6u
xqt2 follower bias_ef t2 gnd npn13G2 Nx=1
xrt2 t2 gnd gnd rppd w=1u l=1.6u
xqt3 follower bias_ef t3 gnd npn13G2 Nx=1
xrt3 t3 gnd gnd rppd w=1u l=1.6u
xqt4 follower bias_ef t4 gnd npn13G2 Nx=1
xrt4 t4 gnd gnd rppd w=1u l=1.6u
xqt5 follower bias_ef t5 gnd npn13G2 Nx=1
xrt5 t5 gnd gnd rppd w=1u l=1.6u
xqt6 follower bias_ef t6 gnd npn13G2 Nx=1
xrt6 t6 gnd gnd rppd w=1u l=1.6u
xqt7 follower bias_ef t7 gnd npn13G2 Nx=1
xrt7 t7 gnd gnd rppd w=1u l=1.6u
xqt8 follower bias_ef t8 gnd npn13G2 Nx=1
xrt8 t8 gnd gnd rppd w=1u l=1.6u

* feedback, 660 ohm: 49 dBohm at tt
xrf fb in gnd rppd w=2u l=4.8u
* feedback zero, about 10 fF: the extracted core peaked by 1.6 to 2.3 dB near
* 9 GHz without it, since the load and bleed raised the loop gain
xcf in fb cap_cmim w=2.5u l=2.5u
* back termination, 50 ohm, 6 um wide for the follower's signal current
xrbt fb out gnd rppd w=6u l=0.89u

* PMOS mirror, 20 um / 0.5 um fingers at 200 uA
* The Qrep feed has only 0.55 V of drain headroom at slow_cold, which sets the
* fingers' low density. Diode, bleed and feed are copies of one finger. Wide
* fingers keep the extracted mirror at 15 devices: as fingers of 5 um its
* operating point at fast_hot and 2 mA would not converge.
xmdiode pref pref vcc vcc sg13_hv_pmos w=20u l=0.5u ng=1
* bleed into e2, 1.02 mA in six 17 um fingers, so Q2 and R_L carry 2.2 mA
* With 1.4 mA the tone drove Q2 down to 0.22 mA at its trough in the mismatch
* sample where Q1 ran 10 % low, and HD3 there read -42.8 dBc at slow_hot. With
* 1.2 mA and the level shift, the worst extracted sample read -44.7 dBc there.
xmbleed e2 pref vcc vcc sg13_hv_pmos w=102u l=0.5u ng=6
* e2 clamp, two diodes, about 1.55 V at 85 C
* Without it the bleed lifts e2 towards vcc whenever Q1 carries less than the
* bleed (start-up, and the first Newton steps), and Q1's self-heating runs away.
xqclamp_top e2 e2 clamp_mid gnd npn13G2 Nx=1
xqclamp_bottom clamp_mid clamp_mid gnd gnd npn13G2 Nx=1
* e2 hold, 5 kohm to erep
* Ties e2 to its replica in the Qrep cascode and carries about 6 uA. Where Q1
* carries just the bleed, Q2 and the clamp are both nearly off, and ngspice's
* Newton steps on Q1's self-heating alone swing e2 without settling.
* Drawn as two halves in series, folded beside the ring.
xrhold_a e2 hold_mid gnd rppd w=1u l=9.6u
xrhold_b hold_mid erep gnd rppd w=1u l=9.6u
* Qrep feed, 1.6 mA, half of Q1's current
xmfeed crep pref vcc vcc sg13_hv_pmos w=160u l=0.5u ng=8

* bias device, 4 units at Q1's density, Vce and power density
* Four units against Q1's eight leave Q1's current about 6 % (1 sigma) from its
* target, for half the feed's power.
xqrep1 erep rep gnd gnd npn13G2 Nx=1
xqrep2 erep rep gnd gnd npn13G2 Nx=1
xqrep3 erep rep gnd gnd npn13G2 Nx=1
xqrep4 erep rep gnd gnd npn13G2 Nx=1
* cascode, 2 units at 0.8 mA, so that Qrep's Vce follows Q1's
* Units at 1.6 mA each saturated internally at ff, 2.625 V and 85 C.
xqrep_cas1 crep cas erep gnd npn13G2 Nx=1
xqrep_cas2 crep cas erep gnd npn13G2 Nx=1

* helper follower drives the bias device's bases, 95 uA from a 9 kohm pull-down
* Its 5 kohm collector rppd drops about 0.5 V to keep its Vce under 1.6 V at fast_hot.
xqhelp chelp crep rep gnd npn13G2 Nx=1
xrhelp_c vcc chelp gnd rppd w=1u l=19u
xrhelp_e rep gnd gnd rppd w=1u l=34.4u

* cancellation sink, 8 units of npn13G2 Nx=1 over rppd w=1u l=3.19u (890 ohm)
* With the standing current held near 0.6 to 0.9 mA, 890 ohm leaves 0.41 V inside
* a unit at 2 mA, 2.625 V and 85 C at the slow corner, while the loop gain at
* 2 mA stays within 1.2 times that at 0 mA. One Nx=2 device ran
* at 27 mA/um2 with 0.25 V inside.
xqsink1 in sink_base sink_emitter1 gnd npn13G2 Nx=1
xrsink1 sink_emitter1 gnd gnd rppd w=1u l=3.19u
xqsink2 in sink_base sink_emitter2 gnd npn13G2 Nx=1
xrsink2 sink_emitter2 gnd gnd rppd w=1u l=3.19u
xqsink3 in sink_base sink_emitter3 gnd npn13G2 Nx=1
xrsink3 sink_emitter3 gnd gnd rppd w=1u l=3.19u
xqsink4 in sink_base sink_emitter4 gnd npn13G2 Nx=1
xrsink4 sink_emitter4 gnd gnd rppd w=1u l=3.19u
xqsink5 in sink_base sink_emitter5 gnd npn13G2 Nx=1
xrsink5 sink_emitter5 gnd gnd rppd w=1u l=3.19u
xqsink6 in sink_base sink_emitter6 gnd npn13G2 Nx=1
xrsink6 sink_emitter6 gnd gnd rppd w=1u l=3.19u
xqsink7 in sink_base sink_emitter7 gnd npn13G2 Nx=1
xrsink7 sink_emitter7 gnd gnd rppd w=1u l=3.19u
xqsink8 in sink_base sink_emitter8 gnd npn13G2 Nx=1
xrsink8 sink_emitter8 gnd gnd rppd w=1u l=3.19u
* ctl series rppd and base decoupling, 6 kohm and 2 pF, pole near 13 MHz
* The pole sits far above the cancellation loop's crossover and takes the op-amp's
* and bias cell's noise off the band's low end, which pays for the sink's lower
* degeneration. Each step down in the pole raises the loop's peaking near 3 MHz
* at fast_hot: 1.04 and 1.11 dB for 2 and 4 kohm with 800 ohm sink units, 1.15
* and 1.20 dB for 6 and 8 kohm with 750 ohm.
xrctl ctl sink_base gnd rppd w=0.5u l=11.25u
xcsink sink_base gnd cap_cmim w=36.5u l=36.5u

* pull-up into in, 2.97 kohm, 0.56 mA at tt
* The servo leaves R_F only about 0.15 mA, so the pull-up carries most of the
* sink's standing current. From vcc it has 1.5 V or more across it, which
* makes it quieter than a sink of the same current.
xrpull vcc in gnd rppd w=0.5u l=5.6u

* cas decoupling, 0.94 pF: 17 ohm at 10 GHz on the cascode bases
xccas cas gnd cap_cmim w=25u l=25u

.ends onepeak_core

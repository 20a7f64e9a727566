* onepeak core: input stage, follower, bias device and cancellation sink
.subckt onepeak_core vcc gnd in out cas bias_ef pref rep ctl follower fb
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

* cascode, 2 units at 1.45 mA, near peak fT with room for the signal swing
xq2a c2 cas e2 gnd npn13G2 Nx=1
xq2b c2 cas e2 gnd npn13G2 Nx=1

* load, 110 ohm: I_RL*R_L = 0.31 V, 1.7 times the c2 peak at the HD3 tone
xrl vcc c2 gnd rppd w=6u l=2.28u

* follower, 8 units at 0.7 mA
* Low density lowers Vbe3, which buys sink current at slow_cold.
xq3a vcc c2 follower gnd npn13G2 Nx=1
xq3b vcc c2 follower gnd npn13G2 Nx=1
xq3c vcc c2 follower gnd npn13G2 Nx=1
xq3d vcc c2 follower gnd npn13G2 Nx=1
xq3e vcc c2 follower gnd npn13G2 Nx=1
xq3f vcc c2 follower gnd npn13G2 Nx=1
xq3g vcc c2 follower gnd npn13G2 Nx=1
xq3h vcc c2 follower gnd npn13G2 Nx=1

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

* feedback, 660 ohm: 49 dBohm at tt with 9 GHz of bandwidth
xrf fb in gnd rppd w=2u l=4.8u
* back termination, 50 ohm, 6 um wide for the follower's signal current
xrbt fb out gnd rppd w=6u l=0.89u

* PMOS mirror, unit 10 um / 0.5 um at 100 uA
* The Qrep feed has only 0.55 V of drain headroom at slow_cold, which sets the
* unit's low density. Diode, bleed and feed are scaled copies of one unit.
xmdiode pref pref vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4
* bleed into e2, 0.5 mA, so Q2 and R_L carry 2.7 mA
xmbleed e2 pref vcc vcc sg13_hv_pmos w=25u l=0.5u ng=4
* Qrep feed, 3.2 mA, equal to Q1's current
xmfeed crep pref vcc vcc sg13_hv_pmos w=320u l=0.5u ng=64

* bias device, 8 units like Q1, at Q1's density, Vce and power density
* Eight units keep Q1's current within 5 % (1 sigma) of its target.
xqrep1 erep rep gnd gnd npn13G2 Nx=1
xqrep2 erep rep gnd gnd npn13G2 Nx=1
xqrep3 erep rep gnd gnd npn13G2 Nx=1
xqrep4 erep rep gnd gnd npn13G2 Nx=1
xqrep5 erep rep gnd gnd npn13G2 Nx=1
xqrep6 erep rep gnd gnd npn13G2 Nx=1
xqrep7 erep rep gnd gnd npn13G2 Nx=1
xqrep8 erep rep gnd gnd npn13G2 Nx=1
* two cascode units at 1.6 mA bring their Vbe near Q2's, so Qrep's Vce
* is close to Q1's
xqrep_cas1 crep cas erep gnd npn13G2 Nx=1
xqrep_cas2 crep cas erep gnd npn13G2 Nx=1

* helper follower drives the bias device's bases, 95 uA from a 9 kohm pull-down
* Its 5 kohm collector rppd drops about 0.5 V to keep its Vce under 1.6 V at fast_hot.
xqhelp chelp crep rep gnd npn13G2 Nx=1
xrhelp_c vcc chelp gnd rppd w=1u l=19u
xrhelp_e rep gnd gnd rppd w=1u l=34.4u

* cancellation sink, Nx=2 for 3.4 mA at 2 mA photocurrent
* 110 ohm drops under V(in) - 0.4 V at the largest current.
xqsink in sink_base sink_emitter gnd npn13G2 Nx=2
xrsink sink_emitter gnd gnd rppd w=4u l=1.43u
* ctl series rppd and base decoupling, 2 kohm and 2 pF, pole near 40 MHz
* The pole sits far above the cancellation loop's crossover. A lower one filters
* more of the op-amp's noise but raised the loop's peaking near 3 MHz (0.74 dB to 1.0 dB).
xrctl ctl sink_base gnd rppd w=1u l=7.5u
xcsink sink_base gnd cap_cmim w=36.5u l=36.5u

* cas decoupling, 0.94 pF: 17 ohm at 10 GHz on the cascode bases
xccas cas gnd cap_cmim w=25u l=25u

.ends onepeak_core

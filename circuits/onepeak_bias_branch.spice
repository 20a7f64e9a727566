* onepeak bias branch: one channel's pref and iop sinks, mirrored from the bias cell's reference
.subckt onepeak_bias_branch gnd iref cas pref iop

* pref sink, 200 uA at the density of the reference
xqpref1 cpref iref epref gnd npn13G2 Nx=1
xqpref2 cpref iref epref gnd npn13G2 Nx=1
xqpref3 cpref iref epref gnd npn13G2 Nx=1
xqpref4 cpref iref epref gnd npn13G2 Nx=1
xrpref epref gnd gnd rppd w=2u l=11.15u
* cascode on cas takes the PMOS diode voltage off the HBT
xmpref pref cas cpref gnd sg13_hv_nmos w=40u l=0.5u ng=8

* iop sink, 20 uA for the op-amp
xqiop ciop iref eiop gnd npn13G2 Nx=1
xriop eiop gnd gnd rppd w=1u l=61u
xmiop iop cas ciop gnd sg13_hv_nmos w=8u l=0.5u ng=2
.ends onepeak_bias_branch

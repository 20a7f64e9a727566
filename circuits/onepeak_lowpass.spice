* onepeak low-pass ahead of the op-amp inputs
.subckt onepeak_lowpass a b gnd
* 12 kohm, so the resistor adds only about 1.2 pA/rtHz at node a
xr a b gnd rppd w=0.5u l=23u
* pole near 18 MHz at typical, about 25 times the highest loop crossover
xc b gnd cap_cmim w=22u l=22u
.ends onepeak_lowpass

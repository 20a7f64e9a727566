* onepeak photodiode bias filter
.subckt onepeak_photodiode_filter vcc gnd vpd
* 100 ohm, 0.2 V at 2 mA: at least 1 V of reverse bias left at slow_cold
xr vcc vpd gnd rppd w=10u l=3.6u
* 10 pF in two 5 pF plates, under the kit's 8 pF a device; corner near 160 MHz
xc1 vpd gnd cap_cmim w=57.5u l=57.5u
xc2 vpd gnd cap_cmim w=57.5u l=57.5u
.ends onepeak_photodiode_filter

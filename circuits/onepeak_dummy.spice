* onepeak dummy photodiode: the dummy channel's input load in the dummy mode
.subckt onepeak_dummy vpd dummy
* junction, 150 fF as the photodiode's (9.95 um square)
xc vpd junction cap_cmim w=9.95u l=9.95u
* series resistance, 20 ohm as the photodiode's
xr junction dummy gnd rppd w=10u l=0.5u
.ends onepeak_dummy

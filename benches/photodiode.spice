* photodiode bench model
* cathode at vpd, the bias filter's output; anode at the TIA input
.subckt photodiode anode cathode dc=0 ac=0 amp=0 freq=1e9
* junction
cj cathode junction 150f
* series resistance
rs junction anode 20
* photocurrent, DC and signal
iphoto cathode junction dc={dc} ac={ac} sin({dc} {amp} {freq})
.ends photodiode

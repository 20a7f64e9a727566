Resistor noise referred to a current source
iphoto 0 load dc 0 ac 1
rload load 0 1k
cload load 0 1p

.control
set num_threads=1
noise v(load) iphoto lin 300 20e6 6e9
setplot noise1
write noise.raw
.endc
.end

* onepeak input limiter: takes the photocurrent from in once fb falls past the HD3 range
.subckt onepeak_limiter vcc gnd in fb rep pref

* reference, one Vbe above rep at 1 uA
* rep stands for in at DC without its signal. The sense unit, at about 20 times
* the diode's current, then starts to conduct 0.24 to 0.25 V under fb's operating
* point at every corner, past the HD3 tone's trough at 0.16 to 0.19 V.
xmreference reference pref vcc vcc sg13_hv_pmos w=1u l=5u ng=1
xqreference reference reference rep gnd npn13G2 Nx=1

* sense unit, emitter on fb through 2 kohm
xqsense gate reference sense_emitter gnd npn13G2 Nx=1
xrsense sense_emitter fb gnd rppd w=0.5u l=3.75u

* mirror, 1:1
xmmirror_diode gate gate vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1
xmmirror_out drive gate vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1

* drive, 31 kohm: the clamp starts at 20 to 30 uA from the mirror
xrdrive drive gnd gnd rppd w=0.5u l=60u
* 13 fF keeps the limiter's own loop stable once it clamps
xcdrive drive gnd cap_cmim w=3u l=3u

* clamp, 2 units over 400 ohm each, about 0.7 mA each with 2 mA uncancelled
xqclamp_a in drive clamp_emitter_a gnd npn13G2 Nx=1
xrclamp_a clamp_emitter_a gnd gnd rppd w=1u l=1.4u
xqclamp_b in drive clamp_emitter_b gnd npn13G2 Nx=1
xrclamp_b clamp_emitter_b gnd gnd rppd w=1u l=1.4u
.ends onepeak_limiter

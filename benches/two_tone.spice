onepeak two-tone intermodulation, 150 uA tones at 2.40 and 2.41 GHz over 1 mA
.include photodiode.spice
.include ../circuits/onepeak.spice

vsupply vcc 0 {vdd}
iref_source vcc iref dc 100u
rref_source vcc iref 200k
xdut vcc 0 in out iref vpd onepeak
.param ipd=1m tone_amp=150u tone1=2.40e9 tone2=2.41e9
xpd in vpd photodiode dc={ipd} ac=0 amp={tone_amp} freq={tone1}
ccouple out load 10n
rload load 0 50

* second tone, in parallel with the photocurrent so that it sees the junction and series resistance
itone2 vpd xpd.junction dc 0 sin(0 {tone_amp} {tone2})

* settling time, then whole periods of the beat
* The tones move the cancellation loop and the coupling capacitor's charge for about a
* microsecond. After 800 ns, IM3 and IM2 are within a few hundredths of a dB of their
* values after 3 us at tt. 4 ps steps move IM3 by 0.01 dB against 2 ps.
* ngspice keeps the first step after the start time, so the save starts a few steps early.
.param settle=800n beats=2 max_step=4p
.param start_time={settle - 10*max_step} stop_time={settle + beats/abs(tone2 - tone1)}
.csparam start_time={start_time}
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.csparam deck_tone1={tone1}
.csparam deck_tone2={tone2}
.csparam deck_tone_amp={tone_amp}
.csparam deck_beats={beats}

.control
set num_threads=1

option gear
save v(load)
tran $&max_step $&stop_time $&start_time $&max_step
write two_tone.raw v(load)

* the post script reads the tones from here, so a swept parameter reaches it
setplot new
let tone1_hz = deck_tone1
let tone2_hz = deck_tone2
let tone_a = deck_tone_amp
let beat_periods = deck_beats
write two_tone_tones.raw tone1_hz tone2_hz tone_a beat_periods
.endc
.end

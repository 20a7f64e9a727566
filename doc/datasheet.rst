onepeak datasheet
=================

onepeak is the receive front end of an analog RF-over-fiber remote radio chip
on IHP SG13G2. It takes the current of a photodiode and drives a
back-terminated, AC-coupled 50 ohm load with 49 dBohm of transimpedance, flat
to beyond 8.5 GHz at every corner, from one 2.5 V supply at 28.4 mW (tt). It
is a single-ended, inductor-less shunt-feedback TIA whose input HBT runs at
its minimum-noise current density, held there by a cancellation loop that
also removes the DC photocurrent. A supply filter on chip feeds the
photodiode's cathode.

.. code-block:: text

    vcc ───┬────────────────┬──────────────────┬──────────────────┐
           R_L 180 ohm      40 ohm             │                  │
           ├── c2 ─ 2.5 kohm ∥ 1 pF ─┐         PMOS mirror        onepeak_bias ◄── iref ◄── 100 uA ∥ 200 kohm from vcc
           │                follower_base ─ Q3 (follower,         pref, cas, bias_ef, iop
           │                    │              8 units)
           │          shift NMOS ◄── level ◄── onepeak_servo (fb / 1.13 against low-pass(in))
    cas ── Q2 (4 units)         ├── follower ═ fb ─┬─ R_BT 50 ohm ─ out ─┤├─ 50 ohm
           │                tail (8 units)         │
           e2 ◄── bleed 1.0 mA, e2 clamp,          │
           │      5 kohm hold to erep              │
     in ── Q1 (8 units) ◄── R_F 660 ohm ∥ C_F 10 fF
     ├── pull-up 2.97 kohm from vcc
     ├── onepeak_limiter (two clamp units, driven once fb falls 0.24 V)
     ├── sink (8 units, 890 ohm each) ◄─ 6 kohm ◄─ ctl ◄─ op-amp ◄─ low-pass(in), low-pass(rep)
     photodiode                                                    Qrep (4 units, 2-unit cascode) ─ rep
     │
     vpd ◄── onepeak_photodiode_filter (100 ohm from vcc, 10 pF to gnd)

The photocurrent enters Q1's base. Q1 with its cascode Q2 and R_L makes the
gain, the follower Q3 drives both R_F back to the input and R_BT to the
output pin, and the 50 ohm load sits behind an off-chip coupling capacitor.
Qrep, four units at Q1's density fed half of Q1's current (1.6 mA), sets the
base voltage that the cancellation loop holds Q1 to, so the sink takes the
DC photocurrent, the pull-up's current and whatever R_F carries. The bleed
feeds 1.0 mA of Q1's 3.2 mA into e2, which leaves 2.2 mA for Q2 and R_L. A
5 kohm hold ties e2 to erep, its replica in Qrep's cascode. A slow servo
(onepeak_servo, about 50 kHz) holds V(fb) at 1.13 times V(in) by drawing
current through a 2.5 kohm rppd between c2 and the follower's bases, so R_F
carries about 0.16 mA at every corner and the pull-up most of the sink's
standing current. The follower's collectors sit on a 40 ohm rppd from vcc.
An input limiter (onepeak_limiter) takes a photocurrent step that outruns the
cancellation loop from in once fb falls 0.24 V under its operating point.
The photodiode's cathode sits on vpd, which onepeak_photodiode_filter feeds
from vcc through 100 ohm with 10 pF to gnd, a corner near 160 MHz.
onepeak_core (Q1, Q2, R_L, the level shift and its NMOS, Q3 with its tail
and collector rppd, R_F, C_F, R_BT, the pull-up, Qrep, the sink and the PMOS
mirror) is drawn and extracted. The bias cell, the op-amp, the servo, the
limiter, the two low-passes and the photodiode filter are schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 40 36

   * - pin
     - direction
     - DC level
     - range
   * - vcc
     - supply
     - 2.5 V
     - 2.375 to 2.625 V
   * - gnd
     - supply
     - 0 V
     -
   * - in
     - input
     - V(in) = Vbe of Qrep at Q1's density: 0.835 V at tt, 27 C
     - 0.775 V (fast_hot) to 0.898 V (slow_cold), with 0 to 2 mA of DC
       photocurrent
   * - out
     - output
     - 0.946 V at tt, 27 C, no mismatch
     - 0.880 V (fast_hot) to 1.016 V (slow_cold), AC-coupled into 50 ohm
   * - iref
     - input
     - 1.066 V at tt, 27 C
     - 0.973 V (fast_hot) to 1.162 V (slow_cold), about 107 uA at tt from
       that source
   * - vpd
     - output
     - vcc through 100 ohm: 2.5 V at tt with no photocurrent, 2.299 V at 2 mA
     - 2.154 V (slow_hot, 2 mA) to 2.625 V (fast corners, no photocurrent),
       for the photodiode's cathode alone

The DC levels with no photocurrent are from `signoff sim
signoff/onepeak.toml op --corner CORNER --samples 0 --at ipd=0` at each
named corner on the quieter-sink design, at that corner's supply and
temperature with no mismatch, extracted core. vpd at 2 mA is from the op testbench's photodiode_bias runs
of the reference run (see Results), same view.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - condition
     - value
     - note
   * - supply
     - 2.5 V +-5 %
     - one supply, vcc
   * - temperature
     - -40 to 85 C
     -
   * - photodiode
     - 150 fF junction, 20 ohm series
     - cathode on vpd, anode at in
   * - DC photocurrent
     - 0 to 2 mA
     - removed by the cancellation loop
   * - load
     - 50 ohm behind 10 nF
     - the back termination R_BT is on chip
   * - reference
     - 100 uA from vcc with 200 kohm in parallel, about 107 uA into iref
       at tt
     - every whole-circuit figure is at this source; the core and op-amp
       testbenches feed pref 200 uA and iop 20 uA instead, what the bias
       cell makes from it at tt (199.8 and 20.3 uA in the bias testbench,
       schematic, commit 0307b2d)
   * - process corners
     - tt, ss with wcs passives and HBTs, and ff with bcs
     - ss at 2.375 V, ff at 2.625 V, each at -40 and 85 C

There is no trim. The output offset below is untrimmed.

Results
-------

This datasheet covers the single-ended onepeak as it stood at commit 883b8ce.
Since then the servo feeds vcc forward to the shift NMOS's gate (500 kohm and
1 pF, for the pseudo-differential version's supply rejection). That leaves
the operating point and the figures above a few MHz as they were, and moves
the loop, supply rejection, start-up and overload figures a little. The README gives those
from the .ci/run of commit 4c6b84a, with onepeak_diff, whose datasheet comes
with its model.

Every figure from here on, except the two-tone run and where a paragraph
names another run, is from the .ci/run of commit 883b8ce on a fresh clone
(`signoff run` on signoff/onepeak_core.toml, then on signoff/onepeak.toml),
read from its spec/values.csv and run logs. This is the reference run that
the sections below name. Every transistor figure is from the whole circuit
with onepeak_core extracted by Magic (capacitance only) and the other cells
as schematics. signoff's table labels these rows "on the schematic", a fault
of the tool that the project's pending list records as view_label. "Model"
marks a figure of the behavioural model, fitted at the same corner from
block testbenches on the same extracted core. Worst is the worst of the five
corners, and tt is the worse of 0 and 2 mA of photocurrent where the row
asks for both.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 22 10 12

   * - figure
     - limit
     - tt
     - worst (where)
     - unit
     - view
   * - transimpedance in a transient, 1 GHz, 100 uA over 1 mA
     - >= 46
     - 49.19
     - 48.62 (fast_hot)
     - dBohm
     - extracted
   * - transimpedance at 1 GHz into 50 ohm, .ac
     - >= 46
     - 49.19
     - 48.61 (fast_hot, 2 mA)
     - dBohm
     - extracted
   * - upper -3 dB frequency
     - >= 6
     - 10.54
     - 8.56 (slow_hot, 2 mA)
     - GHz
     - extracted
   * - peaking, 1 MHz to 50 GHz
     - <= 1.5
     - 1.12
     - 1.24 (fast_hot, 2 mA)
     - dB
     - extracted
   * - lower -3 dB frequency
     - <= 20
     - 0.54
     - 0.63 (fast_hot, 2 mA)
     - MHz
     - extracted
   * - average input noise, 20 MHz to 6 GHz, no photocurrent
     - <= 25 (18 stretch)
     - 13.41
     - 15.07 (fast_hot)
     - pA/rtHz
     - extracted
   * - HD3, 300 uA at 1 GHz over 1 mA
     - <= -40
     - -52.95
     - -50.04 (slow_hot)
     - dBc
     - extracted
   * - transimpedance change, 0 to 2 mA
     - <= 1
     - 0.006
     - 0.010 (slow_hot)
     - dB
     - extracted
   * - supply power, no photocurrent
     - <= 60
     - 28.41
     - tt only
     - mW
     - extracted
   * - largest HBT Vce, 2.625 V, 85 C
     - <= 1.6
     - 1.529
     - 1.557 (fast process, 0 mA)
     - V
     - extracted
   * - .ac against S-parameters converted to the photodiode
     - <= 0.3
     - 0.065
     - 0.072 (fast_hot)
     - dB
     - extracted
   * - model against transistors, transimpedance at 1 GHz
     - <= 0.5
     - 0.157
     - 0.176 (fast_hot)
     - dB
     - model, extracted
   * - shunt loop phase margin
     - >= 45
     - 70.4
     - 68.5 (slow_cold, 0 mA)
     - deg
     - extracted
   * - cancellation loop phase margin
     - >= 60
     - 78.4
     - 75.9 (fast_cold, 2 mA)
     - deg
     - extracted
   * - start-up settling after a 1 us supply ramp
     - <= 20
     - 1.23
     - 1.71 (slow_hot, 0 mA)
     - us
     - extracted
   * - transimpedance at 1 GHz, 16 mismatch samples
     - >= 46
     - 49.08 (least)
     - tt only
     - dBohm
     - extracted
   * - IM3, 150 uA tones at 2.40 and 2.41 GHz over 1 mA (stretch)
     - <= -45
     - -57.73
     - -55.79 (slow_hot)
     - dBc
     - model
   * - transimpedance of the core alone at 1 GHz (onepeak_core.toml)
     - >= 46
     - 49.22
     - 48.64 (fast_hot, 2 mA)
     - dBohm
     - extracted

The project's own rows, from the same run, over 16 fixed-seed mismatch
samples at each of the five corners where the row has samples:

.. list-table::
   :header-rows: 1
   :widths: 46 14 26 14

   * - row
     - limit
     - worst (where)
     - view
   * - bias density against j_opt (jopt_density, tt)
     - +-15 %
     - -11.1 %
     - extracted
   * - HD3 over mismatch (hd3_mismatch)
     - <= -40 dBc
     - -46.16 dBc (slow_hot)
     - extracted
   * - HD3 over mismatch, 6 dB inside the specification (hd3_margin)
     - <= -46 dBc
     - -46.16 dBc (slow_hot)
     - extracted
   * - Q1's swing under the HD3 tone (q1_swing)
     - <= 50 %
     - 43.3 % (slow_cold)
     - extracted
   * - standing sink current, no photocurrent (sink_mismatch)
     - >= 0.2 mA
     - 0.483 mA (slow_cold)
     - extracted
   * - transimpedance at 1 GHz over mismatch (zt_mismatch_corners)
     - >= 46 dBohm
     - 48.49 dBohm (fast_hot)
     - extracted
   * - peaking over mismatch (peaking_mismatch)
     - <= 1.5 dB
     - 1.17 dB (fast_cold)
     - extracted
   * - V(in) - V(rep) after start-up, 0 and 2 mA (startup_bias)
     - +-5 mV
     - 0.70 mV (slow_hot, 2 mA)
     - extracted
   * - least internal Vce of a sink unit, 2 mA, 2.625 V, 85 C (sink_vce)
     - >= 0.4 V
     - 0.417 V (slow process)
     - extracted
   * - base current of Qrep's cascode over its current (qrep_cascode)
     - <= 1 %
     - 0.39 % (slow_hot)
     - extracted
   * - transimpedance at 1 GHz in a deck with only the supply, the
       reference, the photodiode at 1 mA and the load (user_deck)
     - >= 46 dBohm
     - 48.48 dBohm (fast_hot)
     - extracted
   * - reverse bias across the photodiode's junction at 2 mA
       (photodiode_bias)
     - >= 1 V
     - 1.218 V (slow_cold)
     - extracted
   * - largest gain from vcc to the load, 1 MHz to 6 GHz, 0 and 2 mA
       (psrr, stretch)
     - <= -10 dB
     - -9.35 dB (slow_hot, 2 mA), missed
     - extracted
   * - supply power, no photocurrent, tt (power_light)
     - <= 30 mW
     - 28.41 mW
     - extracted
   * - cancellation loop gain with 2 mA over that without, as
       crossovers (loop_tracking)
     - <= 1.25
     - 1.216 (slow_hot)
     - extracted
   * - phase margin of the fb servo (servo_loop_pm)
     - >= 60 deg
     - 79.6 deg (fast_cold, 0 mA)
     - extracted
   * - cancellation loop phase margin at 1 mA (dc_loop_pm_1ma)
     - >= 60 deg
     - 76.1 deg (fast_cold)
     - extracted
   * - peaking at 1 mA (peaking_1ma)
     - <= 1.5 dB
     - 1.18 dB (fast_hot)
     - extracted
   * - upper -3 dB frequency at 1 mA (f_high_1ma)
     - >= 6 GHz
     - 8.59 GHz (slow_hot)
     - extracted
   * - recovery after a 0 to 2 mA step in 10 ns (overload_on)
     - <= 5 us
     - 2.64 us (slow_hot)
     - extracted
   * - recovery after a 2 mA to 0 step in 10 ns (overload_off)
     - <= 5 us
     - 1.07 us (slow_hot)
     - extracted
   * - average input noise, no photocurrent (noise_goal)
     - <= 12 pA/rtHz
     - 15.07 pA/rtHz (fast_hot), unmet and out of reach
     - extracted
   * - model's HD3 less the hd3 testbench's (model_hd3)
     - +-1.5 dB
     - -2.20 dB (slow_hot) and -1.29 dB at tt, unmet and out of reach
     - model, extracted

model_hd3 and noise_goal are the rows not met, each after three recorded
attempts. The model reads 0.78 to 2.20 dB less HD3 than the transistors at
every corner, more than the row allows at slow_cold (1.57 dB) and slow_hot
(2.20 dB), and its IM3 is optimistic as well (see Linearity); its attempts are
in the design notes (Model). noise_goal's are in the design notes (A quieter
sink), and psrr is a stretch row, printed and gating nothing.

Output offset and levels
------------------------

The output's DC level with no photocurrent, over the 16 mismatch samples of
the op testbench at each corner (the offset row at tt, the sink_mismatch row
elsewhere), reference run:

.. list-table::
   :header-rows: 1

   * - corner
     - mean
     - 3 sigma
     - least and greatest sample
   * - tt
     - 947.3 mV
     - 15.0 mV
     - 939 and 955 mV
   * - slow_cold
     - 1008.4 mV
     - 68.6 mV
     - 926 and 1021 mV
   * - slow_hot
     - 902.6 mV
     - 16.1 mV
     - 894 and 912 mV
   * - fast_cold
     - 1001.0 mV
     - 13.6 mV
     - 994 and 1007 mV
   * - fast_hot
     - 881.1 mV
     - 15.1 mV
     - 873 and 890 mV

signoff's table gives the offset row as 932.3 to 962.3 mV, which is the tt
mean less and plus 3 sigma. The servo holds V(fb), and with it the output,
at 1.13 times V(in), so the spread is that of V(in). The load is AC-coupled,
so the offset only sets the coupling capacitor's bias.

Linearity
---------

HD3 and HD2 of the transistors are from the hd3 testbench's runs, and every
model figure from the model bench's runs at the same corner, reference run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - view
   * - HD3, 300 uA at 1 GHz over 1 mA (dBc)
     - -52.95
     - -53.68
     - -50.04
     - -56.12
     - -52.86
     - extracted
   * - HD2, same tone (dBc)
     - -38.75
     - -40.01
     - -37.01
     - -41.03
     - -37.96
     - extracted
   * - HD3, same tone (dBc)
     - -54.24
     - -55.25
     - -52.24
     - -56.90
     - -53.72
     - model
   * - HD2, same tone (dBc)
     - -37.75
     - -39.38
     - -35.70
     - -40.33
     - -36.65
     - model
   * - IM3, 150 uA tones at 2.40 and 2.41 GHz (dBc)
     - -57.73
     - -58.52
     - -55.79
     - -60.40
     - -57.39
     - model
   * - IM2, same tones, larger of f2 - f1 and f1 + f2 (dBc)
     - -30.52
     - -31.89
     - -28.58
     - -33.27
     - -29.72
     - model
   * - input IP3, each tone (mA peak)
     - 4.16
     - 4.36
     - 3.72
     - 4.85
     - 4.08
     - model
   * - SFDR in a 20 MHz channel (dB)
     - 62.0
     - 63.2
     - 61.1
     - 63.2
     - 61.1
     - model
   * - SFDR in 1 Hz (dB Hz^2/3)
     - 110.7
     - 111.9
     - 109.8
     - 111.9
     - 109.7
     - model

The circuit is single-ended, so HD2 is the larger harmonic. No row limits
it. The SFDR takes the model's input noise at 1 mA, at the lower IM3 product
(2.39 GHz), and leaves out the photocurrent's shot noise.

The transistor two-tone run on the quieter-sink design (`signoff sim
benches/two_tone.toml two_tone --corner CORNER` at tt and slow_hot, the runs
that `make two_tone` makes, on commit 3be477f with the bleed at 1.2 mA,
extracted core; 1283 s and 1463 s) gives IM3 of -53.25 dBc at tt and
-50.50 dBc at slow_hot, the corner where HD3 is worst, and IM2 at 4.81 GHz of
-30.97 and -29.21 dBc. On the lighter core the same runs gave -52.86 and
-51.11 dBc. The model's IM3 in the table above reads several dB optimistic
against it, more than its HD3, and the IM3 and SFDR above should be read with
that.

.. image:: model_im3.png

.. image:: hd3_amplitude.png

Frequency response and return loss
----------------------------------

.. image:: zt_corners.png

The peaking that the rows measure comes from the cancellation loop and lies
between 2.45 and 3.38 MHz in every run of the ac testbench in the reference
run (1.12 dB at tt and 1.24 dB at fast_hot, both with 2 mA). Above 1 GHz the
response only falls.

Least return loss from 20 MHz to 6 GHz, S-parameter testbench, reference
run:

.. list-table::
   :header-rows: 1

   * - port
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - output (out, 50 ohm)
     - 21.9 dB
     - 18.7 dB
     - 16.6 dB
     - 30.4 dB
     - 26.6 dB
   * - input (in, from 50 ohm)
     - 18.1 dB
     - 18.2 dB
     - 12.4 dB
     - 17.9 dB
     - 17.9 dB

The largest gain from vcc to the load between 1 MHz and 6 GHz, with the
photodiode's cathode on vpd, is -10.34 dB at tt and -9.35 dB at worst
(slow_hot, 2 mA, near 5.7 GHz), in the psrr testbench's runs of the
reference run. The stretch row's -10 dB is missed at slow_hot; before the
quieter sink the worst was -10.81 dB, and the path that grew is not yet
found.

Power
-----

Supply power with no photocurrent (`signoff sim signoff/onepeak.toml power
--corner CORNER` at each corner other than tt on commit 883b8ce, extracted
core, and the reference run at tt):

.. list-table::
   :header-rows: 1

   * - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 28.41 mW
     - 26.07 mW
     - 26.02 mW
     - 30.95 mW
     - 30.78 mW

power_light holds the figure at tt to 30 mW. The fast corners draw more than
that, and no row limits them.

Noise
-----

The input-referred noise averages 13.41 pA/rtHz at tt and 15.07 pA/rtHz at
fast_hot over 20 MHz to 6 GHz (.ci/run of commit 883b8ce, the reference run). It rises below about 200 MHz,
where the op-amp's, the bias cell's and the ctl resistor's noise reach the
sink's base, and slowly towards 6 GHz, where Q1's grows. Contributors at tt,
rms over the same band, input-referred (`signoff sim signoff/onepeak.toml
noise_contributors --corner tt` on commit 948c48b, extracted core, its
devices grouped by model and nodes):

.. list-table::
   :header-rows: 1

   * - contributor
     - pA/rtHz
   * - sink emitter rppd
     - 8.99
   * - sink HBTs
     - 5.55
   * - R_F and C_F
     - 5.10
   * - Q1
     - 3.95
   * - pull-up into in
     - 2.40
   * - op-amp
     - 2.06
   * - sink ctl filter
     - 1.93
   * - photodiode series resistance
     - 1.88
   * - load
     - 1.60
   * - back termination
     - 1.56
   * - low-pass filters
     - 1.21
   * - bias cell
     - 0.95
   * - R_L
     - 0.89
   * - PMOS mirror
     - 0.69
   * - level shift and servo
     - 0.38
   * - input limiter
     - 0.16
   * - everything else (follower and tail, Q2, Qrep, the helper, the e2
       clamp and hold, the photodiode filter)
     - 0.69
   * - total
     - 13.41

The sink with its ctl filter carries about 64 % of the noise power and the
pull-up 3 %. noise_goal (12 pA/rtHz) stays unmet; the design notes (A
quieter sink) explain why one degenerated sink cannot reach it under the
rows that bound it.

.. image:: noise_density.png

Behavioural model
-----------------

onepeak/model.py holds the model as equations. The amplifier from in to fb
is A(s) = A_0/(1 + s/w_a), the input node carries C_in, R_F with C_F and
the back termination into 50 ohm, and the cancellation loop gives a
high-pass corner, so Z_T(s) = Z_0 s/(s + w_l) w_n^2/(s^2 + s w_n/Q + w_n^2).
The input noise is a + b f^2. Q1's collector current is a cubic
g1 v + g2 v^2 + g3 v^3 in its base voltage, placed inside the shunt loop as
second- and third-order Volterra kernels. The model bench (`python3 -m
onepeak.fit`) fits it at each corner from the core testbench at 0 and 1 mA
(gain, input admittance, the cancellation loop's plant, noise), Q1's units
alone under a 1 GHz sine at the core's operating point, the op-amp testbench
with its low-pass, and R_F, C_F, R_BT and the photodiode alone. It then
runs the whole circuit's ac and hd3 testbenches at the same corner for the
comparison rows. Parameters at 1 mA of photocurrent, tt and slow_hot, from
the model bench's runs of the reference run:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_hot
   * - A_0 / f_a
     - 11.65 / 8.21 GHz
     - 10.40 / 7.00 GHz
   * - C_in (core and photodiode)
     - 288 fF
     - 299 fF
   * - R_F / C_F / R_BT
     - 655 ohm / 9.8 fF / 50.2 ohm
     - 723 ohm / 10.7 fF / 53.8 ohm
   * - w_n / Q
     - 9.33 GHz / 0.75
     - 7.67 GHz / 0.73
   * - low corner
     - 0.56 MHz
     - 0.43 MHz
   * - g1 / g2 / g3
     - 76.1 mA/V / 0.594 A/V^2 / 0.055 A/V^3
     - 63.3 mA/V / 0.415 A/V^2 / 0.041 A/V^3

A(s) is fitted over 0.1 to 3 GHz, and the model's upper -3 dB frequency
with no photocurrent (9.85 GHz at tt, 7.89 GHz at slow_hot) is 0.71 and
0.71 GHz under the transistors'. Its first-order low corner does not peak,
so its peaking stays under 0.05 dB against their 0.95 and 0.78 dB near
3 MHz. Neither is a row.

Layout
------

.. image:: onepeak_core_layout.png

onepeak_core is 121.8 x 109.9 um (13392 um2). It passes the kit's KLayout
DRC deck and LVS, and keeps M1.e, which that deck does not report here
(Design notes, Drawing and extraction). The reference run's layout differed
only in the e2 clamp's two straps, then 0.05 um nearer their emitters, under
M1.e; the move changes the extracted clamp_mid capacitance by under 0.1 fF.
Q1 and Qrep share one common-centroid array of two rows with dummy units at
its ends, Qrep at the ends of the lower row and in the middle of the upper
one. The sink units sit below the array over their
emitter resistors, Q2, Qrep's cascode and the helper in a row above it, and
the followers above those, each in one column with its tail unit. R_F, C_F,
R_BT and the pull-up sit on the input side at the left, the helper, ctl and
e2 hold resistors right of the ring, the MIM capacitors (sink base, cas and
the level shift's 1 pF) beyond them with the shift NMOS and its resistors in
the column beside them, the follower's collector rppd above the ring, and the
PMOS mirror above that.

The plots are made by `make plots` (onepeak/plots.py), which says so in each
PNG's description, from separate `signoff sim` runs of the extracted core at
the corners that each plot shows; the frequency response, noise, harmonic
and model plots are from its run on commit 883b8ce.

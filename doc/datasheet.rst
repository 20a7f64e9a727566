onepeak datasheet
=================

onepeak is the receive front end of an analog RF-over-fiber remote radio chip
on IHP SG13G2. It takes the current of a photodiode and drives a
back-terminated, AC-coupled 50 ohm load with 49 dBohm of transimpedance, flat
to beyond 9 GHz, from one 2.5 V supply. It is a single-ended, inductor-less
shunt-feedback TIA whose input HBT runs at its minimum-noise current density,
held there by a cancellation loop that also removes the DC photocurrent.

.. code-block:: text

    vcc ───┬────────────────┬──────────────────┬──────────────────┐
           R_L 170 ohm      │                  │                  │
           ├── c2 ───────── Q3 (follower,      PMOS mirror        onepeak_bias ◄── iref (100 uA)
           │                │   16 units)      from pref           pref, cas, bias_ef, iop
    cas ── Q2 (2 units)     ├── follower ═ fb ─┬─ R_BT 50 ohm ─ out ─┤├─ 50 ohm
           │                tail (16 units)    │
           e2 ◄── bleed 1.4 mA, e2 clamp       │
           │                                   │
     in ── Q1 (8 units) ◄── R_F 660 ohm ∥ C_F 10 fF
     │
     ├── sink (8 units, 800 ohm each) ◄─ ctl ◄─ op-amp ◄─ low-pass(in), low-pass(rep)
     photodiode                                           Qrep (8 units, 4-unit cascode) ─ rep

The photocurrent enters Q1's base. Q1 with its cascode Q2 and R_L makes the
gain, the follower Q3 drives both R_F back to the input and R_BT to the
output pin, and the 50 ohm load sits behind an off-chip coupling capacitor.
Qrep, a copy of Q1 fed Q1's current, sets the base voltage that the
cancellation loop holds Q1 to, so the sink takes the DC photocurrent and
whatever R_F carries. onepeak_core (Q1, Q2, R_L, Q3 and its tail, R_F, C_F,
R_BT, Qrep, the sink and the PMOS mirror) is drawn and extracted; the bias
cell, the op-amp and the two low-passes are schematics.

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
     - 0.775 V (fast_hot) to 0.898 V (slow_cold); photocurrent 0 to 2 mA DC
   * - out
     - output
     - 1.338 V at tt, 27 C, no mismatch
     - 1.139 V (slow_cold) to 1.539 V (fast_hot); AC-coupled into 50 ohm
   * - iref
     - input
     - 1.066 V at tt, 27 C
     - 0.973 V (fast_hot) to 1.162 V (slow_cold); 100 uA sunk from vcc

The DC levels are from `signoff sim signoff/onepeak.toml op` at each named
corner, at that corner's supply and temperature with no photocurrent and no
mismatch, extracted core.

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
     - cathode at vcc, anode at in
   * - DC photocurrent
     - 0 to 2 mA
     - removed by the cancellation loop
   * - load
     - 50 ohm behind 10 nF
     - the back termination R_BT is on chip
   * - reference
     - 100 uA into iref
     - a source of 200 kohm or more
   * - process corners
     - tt; ss with wcs passives and HBTs; ff with bcs
     - ss at 2.375 V, ff at 2.625 V, each at -40 and 85 C

There is no trim. The output offset below is untrimmed.

Results
-------

The figures are from one `make signoff` run on the design committed with this
datasheet (`signoff run` on signoff/onepeak_core.toml, then on
signoff/onepeak.toml), read from its spec/values.csv and run logs. Every
transistor figure is from the whole circuit with onepeak_core extracted by
Magic (capacitance only) and the other three blocks as schematics. signoff's
own table labels these rows "on the schematic" (signoff/pending, view_label).
"Model" marks a figure of the behavioural model, fitted at the same corner
from block testbenches on the same extracted core. Worst is the worst of the
five corners, and tt is the worse of 0 and 2 mA of photocurrent where the row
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
     - 49.49
     - 48.96 (fast_hot)
     - dBohm
     - extracted
   * - transimpedance at 1 GHz into 50 ohm, .ac
     - >= 46
     - 49.49
     - 48.96 (fast_hot, 2 mA)
     - dBohm
     - extracted
   * - upper -3 dB frequency
     - >= 6
     - 11.25
     - 9.22 (slow_hot, 2 mA)
     - GHz
     - extracted
   * - peaking, 1 MHz to 50 GHz
     - <= 1.5
     - 0.74
     - 0.85 (fast_hot, 2 mA)
     - dB
     - extracted
   * - lower -3 dB frequency
     - <= 20
     - 0.56
     - 0.67 (fast_cold, 2 mA)
     - MHz
     - extracted
   * - average input noise, 20 MHz to 6 GHz, no photocurrent
     - <= 25 (18 stretch)
     - 13.97
     - 16.59 (fast_hot)
     - pA/rtHz
     - extracted
   * - HD3, 300 uA at 1 GHz over 1 mA
     - <= -40
     - -52.26
     - -50.04 (slow_hot)
     - dBc
     - extracted
   * - transimpedance change, 0 to 2 mA
     - <= 1
     - 0.007
     - 0.011 (slow_hot)
     - dB
     - extracted
   * - supply power, no photocurrent
     - <= 60
     - 44.66
     - tt only
     - mW
     - extracted
   * - largest HBT Vce, 2.625 V, 85 C
     - <= 1.6
     - 1.374
     - 1.405 (fast_hot, 2 mA)
     - V
     - extracted
   * - .ac against S-parameters converted to the photodiode
     - <= 0.3
     - 0.006
     - 0.010 (slow_hot)
     - dB
     - extracted
   * - model against transistors, transimpedance at 1 GHz
     - <= 0.5
     - 0.022
     - 0.028 (slow_hot)
     - dB
     - model, extracted
   * - shunt loop phase margin
     - >= 45
     - 74.6
     - 72.7 (slow_cold, 0 mA)
     - deg
     - extracted
   * - cancellation loop phase margin
     - >= 60
     - 84.8
     - 84.0 (fast_hot, 2 mA)
     - deg
     - extracted
   * - start-up settling after a 1 us supply ramp
     - <= 20
     - 1.47
     - 1.74 (slow_hot, 0 mA)
     - us
     - extracted
   * - transimpedance at 1 GHz, 16 mismatch samples
     - >= 46
     - 49.40 (least)
     - tt only
     - dBohm
     - extracted
   * - IM3, 150 uA tones at 2.40 and 2.41 GHz over 1 mA (stretch)
     - <= -45
     - -58.69
     - -56.82 (slow_hot)
     - dBc
     - model
   * - transimpedance of the core alone at 1 GHz (onepeak_core.toml)
     - >= 46
     - 49.51
     - 48.97 (fast_hot, 2 mA)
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
     - -10.1 %
     - extracted
   * - HD3 over mismatch (hd3_mismatch)
     - <= -40 dBc
     - -46.94 dBc (slow_hot)
     - extracted
   * - Q1's swing under the HD3 tone (q1_swing)
     - <= 50 %
     - 40.1 % (slow_cold)
     - extracted
   * - standing sink current, no photocurrent (sink_mismatch)
     - >= 0.2 mA
     - 0.221 mA (slow_cold)
     - extracted
   * - transimpedance at 1 GHz over mismatch (zt_mismatch_corners)
     - >= 46 dBohm
     - 48.87 dBohm (fast_hot)
     - extracted
   * - peaking over mismatch (peaking_mismatch)
     - <= 1.5 dB
     - 0.77 dB (fast_hot)
     - extracted
   * - V(in) - V(rep) after start-up, 0 and 2 mA (startup_bias)
     - +-5 mV
     - 0.69 mV (slow_hot, 2 mA)
     - extracted
   * - least internal Vce of a sink unit, 2 mA, 2.625 V, 85 C (sink_vce)
     - >= 0.4 V
     - 0.428 V (slow process)
     - extracted
   * - base current of Qrep's cascode over its current (qrep_cascode)
     - <= 1 %
     - 0.38 % (slow_hot)
     - extracted
   * - model's HD3 less the hd3 testbench's (model_hd3)
     - +-1.5 dB
     - -3.35 dB (slow_cold), -2.41 dB at tt; unmet, out of reach
     - model, extracted

model_hd3 is the one row not met. The model reads 2.1 to 3.4 dB less HD3
than the transistors at every corner, and its IM3 is optimistic as well (see
Linearity). Its three recorded attempts are in doc/attempts and the design
notes (Model).

Output offset and levels
------------------------

The output's DC level with no photocurrent, over the 16 mismatch samples of
the op testbench at each corner (the offset row at tt, the sink_mismatch row
elsewhere), same run:

.. list-table::
   :header-rows: 1

   * - corner
     - mean
     - 3 sigma
     - least and greatest sample
   * - tt
     - 1335.9 mV
     - 92.9 mV
     - 1263 and 1376 mV
   * - slow_cold
     - 1137.1 mV
     - 97.6 mV
     - 1061 and 1178 mV
   * - slow_hot
     - 1217.6 mV
     - 97.3 mV
     - 1140 and 1260 mV
   * - fast_cold
     - 1446.1 mV
     - 89.6 mV
     - 1377 and 1483 mV
   * - fast_hot
     - 1537.6 mV
     - 87.1 mV
     - 1469 and 1576 mV

signoff's table gives the offset row as 1243.1 to 1428.8 mV, which is the
tt mean less and plus 3 sigma. The load is AC-coupled, so the offset only
sets the coupling capacitor's bias.

Linearity
---------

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
     - -52.26
     - -52.27
     - -50.04
     - -54.94
     - -52.04
     - extracted
   * - HD2, same tone (dBc)
     - -38.06
     - -39.20
     - -36.13
     - -40.54
     - -37.17
     - extracted
   * - HD3, same tone (dBc)
     - -54.67
     - -55.63
     - -52.78
     - -57.21
     - -54.16
     - model
   * - HD2, same tone (dBc)
     - -38.19
     - -39.69
     - -36.19
     - -40.74
     - -37.20
     - model
   * - IM3, 150 uA tones at 2.40 and 2.41 GHz (dBc)
     - -58.69
     - -59.48
     - -56.82
     - -61.20
     - -58.30
     - model
   * - IM2, same tones, larger of f2 - f1 and f1 + f2 (dBc)
     - -31.19
     - -32.53
     - -29.31
     - -33.79
     - -30.40
     - model
   * - input IP3, each tone (mA peak)
     - 4.40
     - 4.60
     - 3.95
     - 5.08
     - 4.30
     - model
   * - SFDR in a 20 MHz channel (dB)
     - 62.2
     - 63.4
     - 61.4
     - 63.3
     - 61.2
     - model
   * - SFDR in 1 Hz (dB Hz^2/3)
     - 110.9
     - 112.1
     - 110.1
     - 112.0
     - 109.9
     - model

The circuit is single-ended, so HD2 is the larger harmonic; no row limits
it. The SFDR takes the model's input noise at 1 mA, at the lower IM3 product
(2.39 GHz), and leaves out the photocurrent's own shot noise.

The transistor two-tone run (`make two_tone`, 800 ns to settle, two beats of
100 ns analysed, extracted core) gives IM3 of -52.86 dBc at tt and
-51.11 dBc at slow_hot, the corner where HD3 is worst, and IM2 at 4.81 GHz
of -30.23 and -28.33 dBc. The model's IM3 is 5.8 dB (tt) and 5.7 dB
(slow_hot) optimistic against it, more than its HD3, and the IM3 and SFDR
above should be read with that.

.. image:: model_im3.png

.. image:: hd3_amplitude.png

Frequency response and return loss
----------------------------------

.. image:: zt_corners.png

Least return loss from 20 MHz to 6 GHz, S-parameter testbench, same run:

.. list-table::
   :header-rows: 1

   * - port
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - output (out, 50 ohm)
     - 29.2 dB
     - 22.9 dB
     - 21.8 dB
     - 35.1 dB
     - 35.1 dB
   * - input (in, from 50 ohm)
     - 26.1 dB
     - 27.9 dB
     - 15.8 dB
     - 17.3 dB
     - 24.7 dB

Power
-----

Supply power with no photocurrent (`signoff sim signoff/onepeak.toml power
--corner C` at each corner; the row's own run gives the tt figure):

.. list-table::
   :header-rows: 1

   * - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 44.66 mW
     - 40.75 mW
     - 40.86 mW
     - 48.68 mW
     - 48.66 mW

Noise
-----

The input-referred noise averages 13.97 pA/rtHz at tt and 16.59 pA/rtHz at
fast_hot over 20 MHz to 6 GHz. The density rises below about 200 MHz, where
the sink's ctl filter resistor and the sink itself dominate. Contributors at
tt, rms over the same band, input-referred (`signoff sim
signoff/onepeak.toml noise_contributors --corner tt`, extracted core, its
devices grouped by model and nodes):

.. list-table::
   :header-rows: 1

   * - contributor
     - pA/rtHz
   * - sink emitter rppd
     - 9.21
   * - sink HBTs
     - 5.95
   * - R_F and C_F
     - 5.04
   * - op-amp
     - 4.00
   * - Q1
     - 3.74
   * - sink ctl filter
     - 2.26
   * - photodiode series resistance
     - 1.88
   * - bias cell
     - 1.63
   * - load
     - 1.57
   * - back termination
     - 1.55
   * - low-pass filters
     - 1.19
   * - R_L
     - 0.91
   * - everything else (PMOS mirror, Q2, follower and tail, Qrep)
     - 1.03
   * - total
     - 13.97

The sink with its ctl filter carries about 64 % of the noise power, Q1 about 7 %. The model's
a + b f^2 fit of the core testbench's noise averages 13.69 pA/rtHz at tt.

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
comparison rows. Parameters at tt and slow_hot, same run:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_hot
   * - A_0 / f_a
     - 12.14 / 10.5 GHz
     - 10.95 / 8.5 GHz
   * - C_in (core and photodiode)
     - 302 fF
     - 314 fF
   * - R_F / C_F / R_BT
     - 655 ohm / 9.8 fF / 50.2 ohm
     - 723 ohm / 10.7 fF / 53.8 ohm
   * - w_n / Q
     - 10.4 GHz / 0.68
     - 8.4 GHz / 0.68
   * - low corner
     - 0.47 MHz
     - 0.35 MHz
   * - g1 / g2 / g3 at 1 mA
     - 75.9 mA/V / 0.594 A/V^2 / 0.066 A/V^3
     - 63.1 mA/V / 0.415 A/V^2 / 0.048 A/V^3

A(s) is fitted over 0.1 to 3 GHz, so the model's upper -3 dB frequency
(9.96 GHz at tt, 7.98 GHz at slow_hot) is about 1.3 GHz under the
transistors' and its peaking near zero; neither is a row.

Layout
------

.. image:: onepeak_core_layout.png

onepeak_core is 172 x 109 um. Q1 and Qrep share one common-centroid array of
two rows with dummy units at its ends; the sink, R_F and C_F sit beside Q1 at
the input, and the follower with its tail on the output side.

The plots are made by `make plots` (onepeak/plots.py), which says so in each
PNG's description, from their own `signoff sim` runs of the extracted core.

Design notes
============

Each design failure met while building onepeak, with its cause and the fix.
Figures are from the run named beside them.

Input density
-------------

**Noise fell with current up to 12.7 mA in the first density sweep.**
The first sweep (plain ngspice, 8 units, collector on a 1 ohm sense resistor)
put the minimum noise at 1.6 mA per unit and suggested running Q1 near 12 mA
with most of its current bled into e2. The 1 ohm resistor's own thermal noise,
referred to the input through Q1's falling current gain, dominated the band's
top end, so more current always looked better. The jopt testbench reads Q1's
collector current through a noiseless controlled source instead, and puts
j_opt at 6.4 mA/um2 (0.40 mA per unit) at tt, close to the 5.8 mA/um2 of
"Single Stage Low Noise Inductor-Less TIA for RF Over Fiber Communication"
(Section V, Table 1). Q1 runs at 3.2 mA and the bleed into e2 is 0.5 mA.

**The noise minimum is shallow.** Over 0.1 to 3 mA per unit the average input
noise of the jopt testbench moves by less than 0.2 pA/rtHz around 13.2 pA/rtHz,
because R_F and the sink dominate (`signoff sim signoff/onepeak.toml jopt
--corner tt`). The density is still set at the minimum, as the design rule
asks, but a few percent of bias error costs nothing measurable.

Core
----

**Qrep's feed had no headroom.** The feed PMOS drain sits two Vbe above ground
(Qrep's cascode collector drives the helper follower), which leaves 0.55 V at
slow_cold. The PMOS unit runs at low density (Vsg about 1.17 V) so that it
stays in saturation there.

**A lower ctl pole raised the peaking.** Filtering the op-amp's noise with a
slower RC at the sink's base moved the cancellation loop's sensitivity peak up
from 0.74 dB to 1.0 dB near 3 MHz. The ctl network is 2 kohm and 2 pF (about
40 MHz).

**Loop probes need a break point without an ideal source in the cell.** A 0 V
source inside onepeak_core is an ideal element inside the IP. The core brings
the follower's emitters (follower) and the R_F and R_BT junction (fb) out as
two ports, and onepeak_open leaves them and the op-amp output apart, so the
loop testbenches put their probe between them. onepeak joins them.

**The sink ran out of current under mismatch at slow_cold.** With a 2-unit
Qrep and a 4-unit follower the standing sink current at slow_cold was
0.25 mA without mismatch and 0.113 mA at least over 16 samples (4 under
0.2 mA, `signoff run`). Q1's current error against Qrep lands whole in I_RL,
because the bleed into e2 is fixed, and so moves V(fb) - V(in). Qrep now has
8 units like Q1 (about 5 % sigma for the pair instead of 7.9 %) and the
follower 8 units at half the density, which lowers Vbe3. A first try that
also cut R_L to 100 ohm gave 0.302 mA at least, but HD3 over mismatch at
fast_hot fell to -40.8 dBc and the upper -3 dB frequency to 6.9 GHz, so R_L
is back at 110 ohm: 0.253 mA at least, HD3 -42.6 dBc at worst over the
fast_hot samples.

**Operating points that failed to converge.** After the Qrep change two of
the 16 fast_cold mismatch samples of the ac testbench failed their operating
point (gmin and source stepping, then the transient fallback), and the
start-up transient at slow_hot stopped with a timestep too small. A 1e12 ohm
rshunt on every node (signoff/onepeak.toml, [spice] options) cleared both,
and left the tt figures of the ac, noise and hd3 testbenches unchanged to the
printed digit (`signoff sim` at tt with and without it); .nodeset on in, ctl, rep, e2 and Qrep's cascode
collector cleared the ac case too. The start-up testbench also takes steps of
5 ns at most, without which slow_hot at 2 mA stalled in Q1's self-heating.

Bias cell and op-amp
--------------------

**bias_ef from a plain diode replica.** The tail's base current (2.4 to 16 uA
as beta moves from 300 to 1000) was taken from the replica's feed, so the tail
ran from 4.36 to 5.57 mA over corners. An npn follower with a 20 uA bleed now
drives bias_ef, with a 2 pF cmim on the replica's collector for stability.

**Feed HBT starved at slow_cold.** The internal PMOS diode (20/2 um) needed
1.15 V of Vsg, which left the feed HBT about 0.3 V of Vce after the 0.45 V
rppd. The diode is 40/1 um.

**pref cascode too small.** Body effect raised the 20 um NMOS cascode's Vgs to
1.07 V, leaving the HBT below it 0.53 V. The cascode is 40 um wide.

**Start-up deadlock.** A cascode gated by cas on the internal feed branch could
never start, because cas itself comes from that branch. A series rppd replaces
the cascode there.

**Op-amp offset.** The first cut had sigma(Vos) = 0.91 mV, 0.6 mV of it from
the NMOS load (4/4 um, 39 kohm degeneration). With the pair at L = 3 um and the
load at 8/4 um over 78 kohm the sigma is 0.69 mV (100 samples at tt). A larger
undegenerated load put the mirror pole near 3 MHz. A systematic 0.5 mV remains
from the mirror node sitting 0.43 V above the output NMOS's gate; a narrower
output NMOS removes it but costs 7 degrees of margin, so it was kept.

Testbenches
-----------

**Photodiode parameters named dc and ac.** ngspice substitutes a subcircuit
parameter into a keyword of the same name, so `dc {dc}` fell apart. The source
is written `dc={dc} ac={ac}`.

**Operating point with self-heating.** An integrating servo on ctl in the core
testbench (a current into a 1 F capacitor) failed its operating point through a
self-heating NaN. The core testbench uses a bounded secant search on ctl.

**ngspice control language.** Plots are numbered across all analyses, so a
testbench selects the noise plot with `setplot previous`. A `save` placed before
`sp` removes the S vectors. `>` is output redirection, so comparisons use `gt`.
A vector made with `let` is written as `i(name)` or `v(name)` when ngspice knows
its type, and the post script accepts both.

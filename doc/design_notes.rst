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

**j_opt moved with the sink.** With the 8-unit sink at in the jopt
testbench puts j_opt at 7.06 mA/um2, and the bias sets 6.35 mA/um2, 10 %
under it (project row jopt_density, at most 15 %). The average noise at the
design density is 13.769 pA/rtHz against 13.768 at j_opt, so the bias was
left where it is.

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

Margins before drawing
----------------------

These were met on the schematic before the core was drawn, one testbench at one
corner (`signoff sim signoff/onepeak.toml BENCH --corner CORNER`) and, for the
mismatch spread, the 16 fixed-seed samples that the same command runs.

**HD3 under mismatch at slow_hot.** The hd3 row at slow_hot read -44.0 dBc
typical, and over its 16 mismatch samples -40.65 dBc at worst, a corner the
HD3 mismatch row did not run. Q1 swung by about half its current under the
tone, and in the samples where Q1 carries a few percent less than Qrep, Q2's
standing current (Q1's less the fixed bleed) fell towards the tone's peak.
The swing of Q1 is v(c2)·(1 - b)/(I_RL·R_L) for a bleed fraction b, and
I_RL·R_L is held near 0.32 V by the sink's headroom at slow_cold, so only more
bleed or a better behaved follower could move it. Attempts, each the worst of
the 16 samples at slow_hot:

.. list-table::
   :header-rows: 1

   * - attempt
     - typical
     - worst sample
     - note
   * - R_L 165 ohm, bleed 1.25 mA, e2 clamp, Qrep cascode 4 units
     - -49.1
     - -45.5
     - Q2's least current 0.41 mA in the worst sample
   * - R_L 200 ohm, bleed 1.55 mA
     - -51.1
     - -46.0
     - Q2's least current 0.29 mA, so more bleed buys little
   * - Q1 and Qrep 12 units, R_L 112 to 130 ohm, bleed 1.85 to 2.4 mA
     - -48.7
     - -46.5 to -46.9
     - sigma of Q1 against Qrep 4.1 % instead of 5 %, 8 mW more, C_in up
   * - R_L 180 ohm, bleed 1.4 mA, follower and tail 8 to 12 units
     - -51.1
     - -45.4 to -46.4
     - the follower's share showed up
   * - R_L 180 ohm, bleed 1.4 mA, follower and tail 16 units (kept until
       extraction)
     - -52.0
     - -48.1
     - 12 mW more than the first cut

The kept variant was measured before C_F (Drawing and extraction) and the
op-amp's output load went in. With both, the schematic gives -52.84 dBc at
slow_hot and -47.72 dBc in its worst sample there (`signoff sim
signoff/onepeak.toml hd3 --corner slow_hot --schematic`, the worst of the five
corners), and the extracted core -51.60 and -48.59 dBc (`signoff run`), which
is 7.7 and 8.6 dB of margin. The sink's standing current then took R_L down
to 170 ohm (Drawing and extraction), and the final figures are -51.21 and
-45.87 dBc on the schematic (5.9 dB of margin, under the 6 dB aimed at) and
-50.04 and -46.94 dBc on the extracted core (6.9 dB), slow_hot being the
worst corner of both.

The mismatch draws move whenever a device is added, so the worst sample of
two variants is not the same die, and the last column carries about 1 dB of
that scatter. The follower result was the surprise: with its tail at 0.6 mA a
unit, 8 units carried 5 mA against a 2 mA peak into R_BT and the load, and
its distortion is not fully inside the loop at the harmonic. The aim of 10 dB
was not reached on the schematic; the row hd3_mismatch now runs at every
corner, and q1_swing (Q1's swing over its standing current, at most 50 % in
every sample) replaces the hand rule of the second review.

**Sink saturation.** At 2 mA, 2.625 V and 85 C the sink (one Nx=2 device)
ran at 27 mA/um2 with 0.25 V of internal Vce. It is now 8 unit instances of
npn13G2 Nx=1, each over its own 800 ohm rppd (110 ohm in all), at 0.4 mA a
unit there, which is also the kit's fixed cell for the layout. The least
internal Vce is 0.43 V (row sink_vce). The cost: the collector and substrate
capacitance of 8 units at in took the upper -3 dB frequency at slow_hot from
7.75 to 7.20 GHz with the first cut's load, and the noise at fast_hot moved
from 16.4 to 15.95 pA/rtHz (880 ohm units, a little more degeneration than
before) and to 16.5 with the final 800 ohm units and the larger follower.

**Qrep's cascode in saturation.** Two cascode units at 1.6 mA each sat at
0.40 V of internal Vce with the base-collector junction forward by 0.42 V at
ff, 2.625 V and 85 C. The cascode's Vce is Vbe - 0.37 V by construction, and
the Qrep feed has too little drain headroom at slow_cold to lift crep. Four
units at 0.8 mA (close to Q2's density, so Qrep's Vce still follows Q1's)
give 0.45 V inside and 0.34 V forward, and the base current, which is the
error the cascode puts into Qrep's current, is 0.15 % of it at tt and
0.38 % at worst, at slow_hot, on the extracted core (row qrep_cascode, 16
samples at every corner).

**Operating points lost under mismatch.** In the first Newton step ngspice
biases every HBT at its critical voltage, about 18 mA a unit, and the
npn13G2 model's self-heating (about 11 K/mW a unit) turns that into a NaN
temperature. Whether gmin stepping then finds the solution depends on the
sample and the corner: with Q1's self-heating alone switched off (a test,
not the product) every failing case converged. A larger bleed made it worse,
because the bleed lifts e2 towards vcc whenever Q1 carries less than the
bleed, which gives Q1 a large Vce in the Newton steps. Three things went in:
a two-diode clamp on e2 (about 1.55 V at 85 C, a few nA in operation), which
also keeps Q1 under the 1.6 V rule during start-up; a solver start for every
whole-circuit testbench, with every net of onepeak_open as a plane in supply,
temperature, photocurrent and corner fitted from the start testbench
(`make start`, file circuits/onepeak_start.spice, and the core testbench's
own subset), which each testbench evaluates at its corner's temperature; and
a 50 kohm load on the op-amp's output. With the clamp and the start in place,
seven cases from the op and hd3 testbenches over corners and samples still
failed, and all seven converged with Q1's self-heating off: Q1 and Qrep sit
inside the cancellation loop, and the op-amp's 97 dB of DC gain turns a
small thermal error in a Newton step into a railed op-amp. The load takes
that gain to 81 dB (`signoff sim signoff/onepeak.toml opamp --corner tt`,
with and without it), and every one of the seven converged with no solver
option beyond the rshunt and reltol of signoff/onepeak.toml.

**Input capacitance.** `make cin_sweep` records the upper -3 dB frequency at
slow_hot and 2 mA with capacitance added at in. Each 25 fF costs about
0.5 GHz:

.. list-table::
   :header-rows: 1

   * - added at in
     - schematic core
     - extracted core
   * - 0
     - 8.88 GHz
     - 9.22 GHz
   * - 25 fF
     - 8.40 GHz
     - 8.71 GHz
   * - 50 fF
     - 7.95 GHz
     - 8.24 GHz

These are with the final 170 ohm R_L; with 182 ohm both columns were about
0.5 GHz higher. The extracted in net carries 27.6 fF of wiring (below,
Drawing and extraction), yet the extracted core is 0.3 GHz faster than the
schematic.
The extraction also loads c2, e2, fb and out, and what lifts the response was
not traced further.

Drawing and extraction
----------------------

**Via arrays.** Via1 to Via4 arrays larger than 3 x 3 cuts need 0.29 um
spacing, not 0.22 um (V1.b1 to V4.b1, 172 errors on Via1 and Via2 and 52 on
Via3 and Via4 at first). The via helper widens the spacing for such arrays.

**MIM top plate notch.** The TopMetal1 island over each MIM's top plate was
2.2 um tall and the strap to it 2.0 um, which left a 0.1 um notch (TM1.b).
Both are drawn at one height.

**Parallel units lose their names.** LVS merges parallel HBT units and the
extracted netlist numbers them anew (X97, X112 and so on), so testbenches
that probed xq1a..h, xq2a/b, xq3*, xqrep* failed on the extracted core. Units
with their own emitter net (sink, tail) and single devices (helper, clamp)
keep their names. The testbenches now read Q1, Q2, Qrep and the Qrep cascode
from bench copies held at the cell's node voltages by controlled sources,
which carry the same currents apart from their own mismatch draw, and every
net they probe is labelled in the layout.

**Via2 overlap and a vcc short.** The via on the helper resistor's vcc end
overlapped the trunk's via (V2.a, V2.b, V2.b1, M3.c1); the resistor reaches
the bus with a stub. The first wide R_L stub touched the substrate ring's
Metal1 and shorted vcc to gnd in LVS; both R_L stubs now extend inward. A wide
stub's cuts ran past the end of its bus (M2.c1); the bus is extended by the
stub's width.

**The PMOS mirror extracts finger by finger.** The feed, bleed and diode
came out of extraction as 96 single-finger devices of 5 um, which LVS merges.
With them the operating point at fast_hot and 2 mA failed to converge, while
the same netlist with the three multi-finger devices of the schematic
converged, and so did 48 or 24 fingers. The mirror is now drawn with 20 um
fingers (24 devices); the source strips were widened for the two fingers'
current each carries, and a second well tie under the gate bar cleared
LU.a.

**Peaking after extraction.** With the larger load and bleed the shunt
loop's phase margin at slow_cold fell from 85 to 57 degrees on the schematic,
and the extracted core (e2 carries 43 fF, c2 22 fF) peaked by 1.6 to 2.3 dB
near 9 GHz at tt, slow_hot, slow_cold and fast_cold. A 10 fF cmim across R_F
(2.5 x 2.5 um, beside R_F's in end) brings the margin back to 79 degrees at
slow_cold on the schematic and the peaking back under the cancellation
loop's own 0.4 to 0.7 dB near 3 MHz, for 3 GHz of upper bandwidth.

**Q1's replica lost operating points.** The first whole run on the
extracted core lost one of the 80 op samples (slow_hot sample 13): gmin and
source stepping failed and the transient start stopped with a timestep too
small. The same deck without the op testbench's copy of Q1 (the replica that
gave Q1's base current, for R_F's current by KCL) converged in 5 s. Its
E-sources copied in and e2 into it without limit, and its self-heating went
to a NaN temperature in the Newton steps. Clamping the copy's drive at 1.05 V
and 2.0 V cured that sample, but the next whole run lost three others
(slow_cold and slow_hot at 2 mA, 2.625 V and 85 C, and fast_hot sample 13),
each with the singular matrix in the copy. The op testbench now has no copy
of Q1 and prints V(fb) - V(in) instead of R_F's current; every op run at the
five corners with their samples then converged. The core testbench hung for
20 minutes at fast_hot in its transient start with the same kind of copies
after `make start` was rerun for the 170 ohm R_L, and finishes in 24 s with
its copies of Q1 and Qrep clamped; the hd3 testbench's copy of Q1, which
gives q1_swing, is clamped too. Both fail a run where a clamp is reached.

**The sink ran short at slow_cold again.** The first whole run on the
extracted core without lost samples met every row but sink_mismatch: at
slow_cold the standing sink current was 0.299 mA on average over the 16
samples with a sigma of 0.05 mA, and 0.184 mA in sample 3. The larger R_L of
the HD3 work (R3 in the design review) turns Q1's current error against Qrep
into 1.6 times the voltage at c2 that 110 ohm did, and so into sink current.
Attempts, each with the extracted core (`signoff sim signoff/onepeak.toml op
--corner slow_cold` and `hd3 --corner slow_hot`):

.. list-table::
   :header-rows: 1

   * - attempt
     - least sink current, slow_cold
     - HD3 worst sample, slow_hot
     - note
   * - R_L 182 ohm (l = 3.93 um)
     - 0.184 mA
     - -48.59 dBc
     - the run above
   * - R_L 161 ohm (l = 3.46 um)
     - 0.249 mA
     - -45.62 dBc
     - under 6 dB of HD3 margin
   * - about 12 kohm of rppd from vcc to in, R_L 182 ohm
     - 0.297 mA
     - not run
     - top-level test only; the sink's internal Vce at 2 mA, 2.625 V and
       85 C fell to 0.414 V and the noise at fast_hot rose from 16.53 to
       16.87 pA/rtHz
   * - R_L 170 ohm (l = 3.66 um), kept
     - 0.221 mA
     - -46.94 dBc
     - the README's run

The pull-up is the better cure, since it leaves the loop gain alone, but it
needs a vcc route across the drawn core to the input and was not drawn. The
resistor values are from an .op of the rppd alone at tt.

**Input capacitance of the drawn core.** The extracted in net carries
27.6 fF, 17.0 fF of it to gnd, 7.2 fF to rep (Qrep's bases run beside Q1's in
the common-centroid array) and 0.55 fF of wiring to fb beside C_F.

Crossed corners
---------------

`make crossed` runs the core, bias and op-amp testbenches and the whole
circuit's op and ac testbenches once, with no mismatch, at ten corners that
cross the locked ones (benches/crossed.toml): slow and cold at 2.625 V, fast
and hot at 2.375 V, slow transistors with fast passives and the reverse at
both temperatures, MOS against HBT both ways, and the two MOS skews. The
locked corners stay as they are.

Every block worked at every crossing, and every row that the op and ac
testbenches carry was met. The tightest figures were the sink's internal Vce
at 2 mA, 2.625 V and 85 C, 0.410 V with slow MOS and fast HBTs and 0.411 V
with fast transistors and slow passives. The loop testbenches were not run
at the crossings; the op-amp testbench's loop margin stayed at 84 to 85
degrees and its offset under 0.8 mV.

One case failed: the op testbench at its sink_vce condition (2 mA, 2.625 V,
85 C) with ss MOS, wcs HBTs and bcs passives lost its operating point, in
both crossed corners that reach it. Without the solver start the same deck
converges in 4 s, with the sink's internal Vce at 0.449 V. The start is
fitted over the locked corners, where the resistors follow the HBTs, and
the crossing puts it off. It stays in signoff/pending (crossed_start).


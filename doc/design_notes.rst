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

**Operating points without the solver start.** With the solver start gone,
since no cell may read a testbench parameter, 15 of the 350 runs of the op,
user, ac and hd3 testbenches at the five corners lost their operating point,
and 3 of the 50 crossed runs. The direct Newton iteration fails in every run.
Its first step starts each HBT at its critical voltage, the bias cell's sinks
drive their collectors, which reach the supply only through MOS devices that
are still off, to tens of kilovolts, and a few steps later the node voltages
are NaN, which is what ngspice's temperature limiting notice reports. Gmin
stepping then finds the operating point in most runs. In five of the six
failing runs traced it stalled where Q1 carries just the bleed, so that Q2
and the clamp are both nearly off and only Q1's self-heating holds e2. There
e2 alternated between two values 15 mV apart, closing by 2 % a step, until
gmin stepping gave up. ngspice converges the VBIC's self-heating only
linearly. With one unit's Vbe and Vce held, its temperature error shrank by a
factor of 0.48 a step at a thermal loop gain G of 0.32, and 0.30 at G = 0.18.
That is 2G/(1+G), as if the temperature derivative of the dissipated power
entered with the wrong sign.

A 5 kohm rppd from e2 to erep, the Qrep cascode's emitter about 30 mV below e2
at every corner, now holds e2 in every state and carries about 6 uA. With it
all 350 runs, all 50 crossed runs and 265 more op, user and ac runs on another
draw (`--seed 2`) converged. A copy with both of the resistor's ends on erep,
which keeps the same mismatch draws, still lost 13 of the 350 and 10 of the
265. Against the same draws the resistor costs 1.7 to 5.5 uA of sink current
at slow_cold (0.2222 mA at least) and 0.03 mW at tt, and it moves HD3 at
slow_hot by -0.06 to +0.14 dB (-46.77 dBc at worst) and noise at fast_hot by
-0.01 pA/rtHz. With 2.5 kohm the start-up testbench stopped at slow_hot and
fast_hot with 2 mA, on a timestep too small where Q1 leaves saturation during
the supply ramp. Constant .nodeset values did not hold across corners. With
all 64 nets of onepeak_open at their tt values the direct iteration converged
at tt and in 3 of 16 user samples at slow_cold, but nowhere else, because its
first step heats every HBT by 200 to 580 K.

Those runs were of the first lighter core; the kept one (A lighter core,
attempt 6) draws the hold as two 9.6 um halves in series. In its `make
signoff` run every operating point of every testbench at the five corners,
with all 16 samples where a row has them, was found, and so was every one of
`make crossed`. The start-up testbench then stopped once, at slow_hot with
2 mA in the copy with the op-amp's inputs swapped that the planted fault
makes, on a timestep too small in a cascode unit during the supply ramp; it
now takes steps of 2 ns at most instead of 5 ns, and the fault is caught at
every corner.

**Input capacitance.** `make cin_sweep` records the upper -3 dB frequency at
slow_hot and 2 mA with capacitance added at in. Each 25 fF costs about
0.5 GHz:

.. list-table::
   :header-rows: 1

   * - added at in
     - first drawn core, schematic
     - first drawn core, extracted
     - lighter core, schematic
     - lighter core, extracted
   * - 0
     - 8.88 GHz
     - 9.22 GHz
     - 8.67 GHz
     - 8.89 GHz
   * - 25 fF
     - 8.40 GHz
     - 8.71 GHz
     - 8.19 GHz
     - 8.38 GHz
   * - 50 fF
     - 7.95 GHz
     - 8.24 GHz
     - 7.74 GHz
     - 7.92 GHz

The first drawn core's columns are with its final 170 ohm R_L; with 182 ohm
both were about 0.5 GHz higher. Its extracted in net carried 27.6 fF of
wiring (below, Drawing and extraction), the lighter core's 25.6 fF, yet in
both the extracted core is 0.2 to 0.3 GHz faster than the schematic. The
extraction also loads c2, e2, fb and out, and what lifts the response was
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

**Input capacitance of the drawn core.** The first drawn core's in net carried
27.6 fF, 17.0 fF of it to gnd, 7.2 fF to rep (Qrep's bases run beside Q1's in
the common-centroid array) and 0.55 fF of wiring to fb beside C_F. The lighter
core's carries 25.6 fF, 16.6 fF to gnd, 5.1 fF to rep, 0.8 fF to e2 and 0.6 fF
to fb (`signoff extract signoff/onepeak_core.toml onepeak_core`).

**Cut arrays off the grid.** The first drawing of the lighter core had 1524
Via1 and 3704 Via2 cuts off the 5 nm drawing grid, and five Via2 cuts 1 nm
too narrow (V2.a), in `signoff run signoff/onepeak_core.toml --only drc,lvs`.
The via helper centred each array of cuts in its metal, and where the metal
spans an odd number of grid steps the array fell half a step off the grid.
The narrower vcc strap and the shorter buses of the lighter core gave such
spans. The helper now rounds each array's corner down onto the grid.

**Cascode stubs over their current.** A check of the drawn currents against
the SG13G2 Process Specification (section 2.15, Maximum Current Densities)
found that each unit of Qrep's cascode, at 0.8 mA, reached crep through a
0.6 um Metal1 stub, which is rated for 0.6 mA. Q2's units had done the same
at 0.9 mA before the lighter core gave Q2 four units of 0.45 mA. Qrep's
cascode units now have 0.8 um stubs.

**Pull-up beside R_F.** The pull-up (12 kohm when it was first drawn, 9 kohm now) runs up the left side of the
ring from R_F's in end to the vcc bus. Drawn with its in end straight on the
in bus, its SalBlock came within 0.2 um of R_F's head (Sal.d, Sal.e), and
just above that head its EXTBlock left a notch under 0.31 um with R_F's
(EXTB.b). It now starts 1.2 um above R_F's head and reaches the in bus
through a 2.3 um Metal1 tail, which adds 0.3 fF to in, nearly all of it to gnd.

**e2 clamp straps beside their emitters.** Each e2 clamp unit ties its base
to its collector through a Metal1 strap right of the emitter's 0.7 um Metal1.
Drawn 0.20 um from it over 1.56 um, both straps broke M1.e (0.22 um beside a
line wider than 0.3 um over a run of more than 1.0 um). The kit's KLayout
deck, and so signoff's drc, does not report it: its M1.e checks Metal1
against the wide part of itself with shielding on, and the wide part's
edges lie on Metal1's own, which shield them. The same check with
`transparent` finds the two places. The straps now start 0.25 um from the
emitters, and the extracted clamp_mid to e2 capacitance is 1.18 fF
(1.25 fF before; `signoff extract signoff/onepeak_core.toml onepeak_core`
on commit 0d1c4e1 and its parent). A flat KLayout space check of Metal1 to Metal5 at the
M1.e, Mn.e, M1.f and Mn.f spacings and runs, at any width, finds no other
place that breaks them; it was run on this layout by hand and is not part
of CI.

Crossed corners
---------------

`make crossed` runs the core, bias and op-amp testbenches and the whole
circuit's op and ac testbenches once, with no mismatch, at ten corners that
cross the locked ones (benches/crossed.toml): slow and cold at 2.625 V, fast
and hot at 2.375 V, slow transistors with fast passives and the reverse at
both temperatures, MOS against HBT both ways, and the two MOS skews. The
locked corners stay as they are.

With the first drawn core every block worked at every crossing, but the op
testbench at its sink_vce condition (2 mA, 2.625 V, 85 C) with ss MOS, wcs
HBTs and bcs passives lost its operating point, because the solver start then
in the top level was fitted over the locked corners only.

With the lighter core, no solver start and the e2 hold, every operating point
was found at every crossing, and every row that the op and ac testbenches
carry was met (`make crossed`, 70 rows). The first run of the lighter core,
with 800 ohm sink units and the pull-up, missed sink_vce at three crossings:
0.399 V with fast transistors and slow passives at both temperatures and
0.398 V with slow MOS and fast HBTs, because the pull-up adds to the sink's
current at 85 C. With 750 ohm units the least is 0.415 V (slow MOS and fast
HBTs). The other tightest figures: transimpedance at 1 GHz 48.49 dBohm (slow
transistors with fast passives, hot), peaking 1.17 dB (the same, cold),
largest HBT Vce 1.413 V (the fs skew, hot), reverse bias across the
photodiode 1.22 V (the sf skew, cold). The loop testbenches were not run at
the crossings; the op-amp testbench's loop margin stayed at 84.3 to 85.1
degrees and its offset at 0.45 to 0.78 mV.

Model
-----

The behavioural model (onepeak/model.py) is fitted at each corner by the model
bench (`python3 -m onepeak.fit`, a command bench of signoff/onepeak.toml) from
the core testbench at 0 and 1 mA, Q1's units alone at the core's operating
point, the op-amp testbench, and R_F, C_F, R_BT and the photodiode simulated
alone. The same command runs the whole circuit's ac and hd3 testbenches at
that corner for the comparison rows; all of it takes 1.5 to 4 minutes a
corner on one thread. The amplifier from in to fb is the ratio
V(fb)/V(in) of the core testbench's .ac, which equals the gain with in held
by a voltage source because the core sees only V(in). Its one-pole fit
covers 0.1 to 3 GHz, the band of the tones and their products; over 0.1 to
10 GHz the fit put A_0 3 % above the measured gain at 1 GHz, because the
gain has more phase at 6 to 10 GHz than one pole gives. The model's upper
-3 dB frequency is therefore about 1.3 GHz under the transistors', and its
peaking near zero. Neither is a row.

**Self-heating in Q1's cubic.** An npn13G2 unit's thermal time constant is
about 5 ns (rth 11 K/mW, cth 0.43 pJ/K at Nx = 1), so a DC sweep of Q1's
current carries the thermal feedback that a GHz tone never sees, and at Q1's
4.8 K of self-heating we estimate a thermal loop gain near 0.24, which
raises g1 by roughly a quarter. The cubic is
taken from the harmonics of the current of Q1's eight units, simulated alone
at the core testbench's V(in) and V(e2), under a 15 mV sine at 1 GHz on the
base. The 15 mV is about the swing at in under the HD3 tone, so g1 to g3
are the cubic that fits Q1 over that swing. A DC sweep of a copy with
self-heating off (selft = 0) and its temperature raised by Q1's rise (dtemp)
was tried first: at the same voltages and temperature the VBIC copy carried
3.93 mA against Q1's 3.16 mA, so it was dropped.

**Solver in the core testbench.** The sine first ran on the core
testbench's own copy of Q1, as a transient of the whole testbench at
reltol 1e-6, with a 0 V source between the photodiode and in to read the
core's input current. The whole signoff run then lost the servo's operating
point at slow_hot and 2 mA, and at slow_cold and 1 mA the transient ran for
more than 18 minutes. The same deck cut short after the servo converged,
so the added text, not the circuit, moved the solver's path. The input
current is now read across the photodiode's series resistance, the sine
runs on Q1's units alone, and the core testbench's circuit is as before.

**Noise fit.** The first fit of a + b f^2 gave a = 0: the least-squares solve
mixed 1 and f^2 (1e19) unscaled. It is now solved in GHz and in units of the
band's mean power. The core's input noise also rises below about 200 MHz
(the ctl filter's 2 kohm, through the sink), which a + b f^2 does not
follow; the fit keeps the band's rms average.

**HD3 against the transistors (model_hd3, out of reach).** The model's HD3 at
1 GHz, 300 uA over 1 mA, must be within 1.5 dB of the hd3 testbench's at the
same corner. Attempts, each at the five corners (`signoff sim
signoff/onepeak.toml model`, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Q1's cubic from
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - a 400 ps triangle sweep of the core testbench's copy of Q1, fifth-order fit over 18 mV
     - +2.2 dB
     - 0.0 dB
     - +3.3 dB
     - -0.9 dB
     - +0.5 dB
   * - the 1 GHz sine, A(s) fitted over 0.1 to 10 GHz
     - -3.06 dB
     - -4.16 dB
     - -3.72 dB
     - -2.66 dB
     - -2.63 dB
   * - the 1 GHz sine, A(s) fitted over 0.1 to 3 GHz (kept, `make signoff`)
     - -2.41 dB
     - -3.35 dB
     - -2.74 dB
     - -2.27 dB
     - -2.12 dB

The triangle sweep's current scattered by 4 uA rms about any polynomial
(reltol 1e-4), and g3 moved from -1.8 to -16 A/V^3 with the order of the
fit, so its three met corners were chance. With the sine the model reads
2 to 4 dB better than the transistors at every corner, while its HD2 agrees
within 0.8 dB (-38.65 against -38.06 dBc at tt). What was checked at tt:

- The core testbench alone, with its bench bias, gives -51.97 dBc and HD2
  -37.85 dBc under the same tone (a transient of the core testbench, not
  kept), so the bias cell and op-amp are not the cause.
- Q1's own third harmonic under the 15 mV sine is 0.06 uA beside 66.9 uA of
  second: its emitter and base resistance nearly cancel the cubic, so HD3
  comes almost wholly from the second-order product mixed again in the loop.
  A 10 % error in that path is 1.6 dB of HD3.
- With in held by a 1 GHz sine through 1 ohm (a diagnostic run of the core
  testbench, not kept), the current into in holds 0.09 uA of nonlinear
  residue at 2 and 3 GHz, so nothing at the input adds distortion. The
  whole forward path's cubic, read from fb's harmonics, gives -55.0 dBc
  against -55.3 dBc from Q1 alone.
- Solving the behavioural loop by harmonic balance to the ninth harmonic
  gives 0.8 dB more HD3 than the third-order kernels.

So a memoryless cubic at Q1's collector misses the way the cascode mixes the
fundamental with the second harmonic coming back around the loop, and the
row is left unmet with its best figure. The IM3 and SFDR that the model
prints are optimistic by about as much.

With the lighter core (A lighter core, attempt 6; the README's `make signoff`
run) the model's HD3 reads 1.27 dB under the transistors' at tt, 1.85 at
slow_cold, 2.06 at slow_hot, 0.76 at fast_cold and 0.68 at fast_hot, so the
row is met at three corners and still missed at two. The model's
transimpedance at 1 GHz now reads 0.15 to 0.16 dB above the transistors' at
every corner, where the first drawn core gave 0.02 to 0.03 dB
(model_agreement, at most 0.5 dB); which change of the lighter core moved it
was not traced.

**Planted fault.** tests/faults/bias_pref_resistor_from_reference.patch
draws the pref sink's degeneration rppd at the reference mirror's size
(l = 21 um for 11.15 um), which cuts pref and with it Q1's current. The row
jopt_density catches it at tt (j_design error -48.6 % against -10.1 %,
`signoff sim signoff/onepeak.toml jopt --corner tt` in a patched copy). The
half-length resistor first tried raised Q1 to 5.75 mA and the solver lost the
jopt and op testbenches' operating points, which is no catch. The model bench
at tt in a patched and an unpatched copy:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - model bench figure at tt
     - unpatched
     - fault
   * - zt_model_dbohm (model)
     - 49.516
     - 49.516
   * - zt_transistors_dbohm (whole circuit)
     - 49.494
     - 49.147
   * - zt_error_db
     - 0.022
     - 0.369
   * - hd3_dbc (model)
     - -54.67
     - -54.67
   * - hd3_transistors_dbc (whole circuit)
     - -52.26
     - -33.21
   * - hd3_error_db
     - -2.41
     - -21.46
   * - im3_dbc, g1_ma_v_ipd1m, noise_avg_pa (model)
     - -58.69, 75.89, 13.69
     - unchanged

The unpatched column is the `make signoff` run; the fault column is
`signoff sim signoff/onepeak.toml model --corner tt` in a copy with the patch
applied. Under the fault the whole circuit's HD3 (-33.2 dBc) would also miss
the hd3 row, and model_agreement stays met (0.37 dB).

The model's own parameters do not move, because the core testbench feeds
pref from a bench source and not from the bias cell; the fault reaches the
model bench through the whole circuit's figures that the model is held to.
The Miller-cap short (tests/faults/opamp_miller_cap_short.patch) moves the
model's own low corner, from 0.470 to 4.15 MHz at tt (`signoff sim` of the
model bench in a patched copy, made while A(s) was still fitted over 0.1 to
10 GHz, which does not enter the low corner).

**Two tones on the transistors.** `make two_tone` runs 150 uA tones at 2.40
and 2.41 GHz over 1 mA on the whole circuit, extracted core, and takes the
products over two 100 ns beats after 800 ns of settling: IM3 -52.86 dBc at
tt and -51.11 dBc at slow_hot (1230 s and 1606 s). The model gives -58.69 and
-56.82 dBc, about 5.8 dB optimistic, more than its HD3. With only 20 ns of
settling the product at 10 MHz moved by 1.6 dB from one beat to the next:
the tones shift the circuit's DC state for about a microsecond (the output
mean drifted by 0.5 mV per 100 ns), and IM3 itself moved by 0.25 dB while it
settled. A 4 ps step against 2 ps moved IM3 by 0.011 dB at tt, so the
testbench steps at 4 ps. The sum product at 4.81 GHz is large, -30.2 dBc at
tt and -28.3 dBc at slow_hot; the model's larger IM2 product is -31.2 and
-29.3 dBc.

A lighter core
--------------

Two cores must fit the specification's 60 mW, so the single-ended onepeak was
brought from 44.66 mW to under 30 mW at tt (project row power_light). The
first drawn core spent 9.6 mA on the follower's tail and 3.2 mA on Qrep's feed.
In the runs below every attempt met the specification's limits where its
operating points were found. HD3 is the worst of the 16 mismatch samples at
slow_hot, the corner where it binds, and the sink's current is the least of
the 16 samples at slow_cold with no photocurrent.
Figures are from `signoff sim signoff/onepeak.toml BENCH --corner CORNER`
(power at tt, hd3 at slow_hot, noise at fast_hot, ac at slow_hot with 2 mA for
the upper -3 dB frequency, op at slow_cold), with `--schematic` where the view
says so. The op testbench's DC figures do not depend on the view, since the
extraction adds only capacitance, but the mismatch draws follow the device
list, so the two views' samples are different dice.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 12 10 10 14

   * - attempt
     - view
     - power, mW
     - HD3, dBc
     - noise, pA/rtHz
     - f_high, GHz
     - sink, mA
   * - 1. follower and tail 8 units at 0.6 mA, Qrep 4 units (1.6 mA),
       its cascode 2 units, Q2 4 units
     - schematic
     - 28.26
     - -47.22
     - 16.75
     - 8.28
     - 0.233 (15 of 16)
   * - 1.
     - extracted
     -
     - -43.55
     - 16.80
     -
     - 0.222 (15 of 16)
   * - 2. as 1, follower and tail 16 units at 0.3 mA
     - schematic
     - 28.74
     - -40.78 (15 of 16)
     - 16.82
     - 8.93
     - 0.237 (15 of 16)
   * - 3. as 1, R_L 190 ohm, 12 kohm pull-up into in, ctl resistor 4 kohm
     - schematic
     -
     - -50.27
     - 16.54
     - 9.13
     - 0.213 (14 of 16)
   * - 4. as 3, R_L 180 ohm
     - schematic
     - 28.55
     - -49.02
     - 16.59
     - 8.70
     - 0.248 (13 of 16)
   * - 4.
     - extracted
     -
     - -42.81
     - 16.65
     - 8.96
     -
   * - 5. as 4, bleed 1.2 mA, 9 kohm pull-up
     - extracted
     - 28.52
     - -48.34
     - 16.67
     - 8.88
     - 0.251
   * - 5.
     - schematic
     -
     - -50.87
     -
     -
     -
   * - 6. as 5, e2 hold, sink units 750 ohm, ctl resistor 6 kohm (kept)
     - extracted
     - 28.54
     - -49.37
     - 16.69
     - 8.89
     - 0.300
   * - 6.
     - schematic
     -
     - -50.73
     -
     -
     -

"15 of 16" marks a run in which one sample's operating point was lost (see
Operating point without a solver start); the figure is the worst of the
others. Halving Qrep to four units at Q1's density saved 4 mW and took the
sigma of Q1's current against Qrep from 5 % to about 6 %. With four Q2 units
instead of two and half the follower's current, attempt 1 read -47.22 dBc at
slow_hot on the schematic, where the first drawn core had read -45.87 dBc.
Spreading the follower over 16 units at half the density cost 6 dB in the
worst sample.

**Q2 starved in the low samples.** HD3 over mismatch follows Q1's current in
each sample almost exactly. In the extracted run of attempt 4 the worst sample
had Q1's swing at 40.9 % of its standing current against 36.7 % nominal, so
Q1 ran about 10 % low. The bleed is a fixed current, so the whole shortfall
came off Q2, whose least current under the tone fell to 0.22 mA (four units)
and HD3 to -42.8 dBc, while samples with Q2 above 0.5 mA stayed under
-47 dBc. Attempt 5 cut the bleed from 1.4 to 1.2 mA, which gives Q2 0.2 mA
more in every sample, and widened the pull-up to 9 kohm to pay for the
36 mV that R_L then drops.

**Noise paid for the pull-up.** The pull-up's own noise is small beside the
sink's, and the sink carries its current too. A lower corner on the sink's
ctl filter (4 kohm instead of 2 kohm beside its 2 pF, 20 MHz) took 0.45 pA/rtHz
off the noise at fast_hot on the schematic (16.75 to 16.30), because the
op-amp's, the bias cell's and the ctl resistor's noise reach the sink's base
through it at the band's low end, and the peaking at fast_hot rose from 1.04
to 1.11 dB. The noise contributors at fast_hot for attempt 1 (extracted,
`noise_contributors`): sink rppd 11.3, sink HBTs 6.7, R_F 5.9, op-amp 5.5,
Q1 3.8, ctl 3.0 and bias cell 2.3 pA/rtHz.

Attempt 6 is the kept design, and its extracted figures are from the
`make signoff` run of the README. It adds the e2 hold (see Operating points
without the solver start) and, for the sink's internal Vce where the MOS and
HBT corners cross (see Crossed corners), sink units of 750 ohm instead of
800 ohm, whose extra noise the 6 kohm ctl resistor pays for. HD3 over the 16
mismatch samples at every corner, worst sample (project rows hd3_mismatch
and hd3_margin; the schematic from `make hd3_schematic`):

.. list-table::
   :header-rows: 1

   * - view
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - extracted
     - -51.97
     - -52.23
     - -49.37
     - -54.91
     - -52.12
   * - schematic
     - -53.16
     - -53.48
     - -50.73
     - -55.73
     - -53.30

A quieter sink
--------------

The lighter core spent about 70 % of its noise power in the cancellation sink
and its base drive. A degenerated npn sink carrying I over R_E makes about
4kT/R_E once gm·R_E is well above 1, and R_E is bounded by the sink's
headroom: at 2 mA, 2.625 V and 85 C a unit must keep 0.4 V inside, so R_E
times the standing current plus 2 mA stays under about 0.34 V at the slow
corner. With no photocurrent the sink carries only its standing current,
which in the lighter core was mostly R_F's current. That current is V(fb) -
V(in) over R_F, and V(fb) - V(in) is vcc less R_L's drop less two Vbe, so it
ran from 0.18 V at slow_cold to 0.71 V at fast_hot. The sink carried 0.40 mA
at slow_cold and 1.41 mA at fast_hot.

The cancellation loop must not follow the sink's current either. Its gain is
the sink's transconductance, 1/(1/gm + R_E), and the loop gain at 2 mA may be
at most 1.25 times that at 0 mA (project row loop_tracking, the ratio of the
two crossovers in one deck). That asks for a standing current whose 1/gm is
small beside R_E: about 0.5 mA at slow_cold and 0.6 to 0.8 mA at the hot
corners for an R_E near 110 ohm. With the rppd's 10 % spread, R_E is 10 %
higher at the slow corner, where it sets sink_vce, and 10 % lower at the fast
corner, where it sets the ratio, so a sink that meets both rows makes about
10 pA/rtHz at fast_hot by itself. R_F, Q1, the photodiode's series
resistance, the back termination and the load add 8.2 pA/rtHz there.
Together they leave noise_goal (12 pA/rtHz) out of reach for one degenerated
transconductor, and the attempts below found 14.7 at best on the schematic.
The lighter core itself had a loop-gain ratio of 1.33 at slow_cold, where its
standing current was lowest.

**The kept design** holds V(fb) at 1.13 times V(in) at every corner with a
slow servo (onepeak_servo), so R_F carries about 0.11 V and 0.16 mA whatever
the supply and temperature. The servo is a PMOS pair with 50 kohm of
degeneration a side and a 7.3 pF integrator, which compares a 13 kohm and
100 kohm divider on fb with the low-pass copy of in, and crosses over at 34
to 62 kHz, well under the cancellation loop. It drives an NMOS in the core
that draws up to 0.25 mA through a 2.5 kohm rppd between c2 and the
follower's bases (follower_base), which lowers fb by up to 0.55 V. A 1 pF
cmim across the rppd keeps the follower's bases on c2 in the band. A 2.97
kohm pull-up from vcc then carries most of the standing current, because
with 1.5 V or more across it, it is quieter than a sink of the same current.
The follower's collectors moved onto a 40 ohm rppd from vcc, since with fb
lower their Vce reached 1.68 V at 2.625 V and 85 C. The sink units are 890
ohm (111 ohm for the eight), and the op-amp's Miller capacitor 5.1 pF
instead of 6.2 pF, so that the lower transconductance leaves each corner's
crossover at or above the lighter core's.

In the runs below the noise, the crossovers and the operating points are
from the noise, noise_contributors, dc_loop and op testbenches on the
schematic (ngspice on the project's testbenches with the corner's model
sections, one run a corner), and the rows of attempts 4 and 5 from `signoff
sim signoff/onepeak.toml BENCH --schematic` at every corner. The sink's
standing current is nominal, the worst mismatch sample where a row gives
it. Crossovers are at tt for 0, 1 and 2 mA. The dummy-mode estimate is the
pseudo-differential version's noise at fast_hot, the square root of twice
the power less the bias cell's share, which cancels between the halves.

.. list-table::
   :header-rows: 1
   :widths: 26 8 8 14 10 8 14 8 8 8

   * - attempt
     - noise tt, pA/rtHz
     - noise fast_hot, pA/rtHz
     - sink rppd / HBTs / ctl at fast_hot, pA/rtHz
     - standing current slow_cold / fast_hot, mA
     - sink_vce, V
     - crossover 0 / 1 / 2 mA at tt, MHz
     - loop gain ratio, worst
     - HD3 over mismatch, slow_hot, dBc
     - dummy mode, fast_hot, pA/rtHz
   * - lighter core (before)
     - 14.10
     - 16.62
     - 11.75 / 7.03 / 3.18
     - 0.40 / 1.41
     - 0.431
     - 0.484 / 0.548 / 0.569
     - 1.33 (slow_cold)
     - -50.73
     - 23.4
   * - 1. the plan's point: 150 ohm sink, 0.28 mA standing at fast_hot from a
       noiseless bench source at in in place of R_F's current and the pull-up
     - not run
     - 11.57
     - not run
     - not run / 0.28
     - not run
     - fast_hot: 0.270 / 0.419 / 0.448
     - 1.66 (fast_hot)
     - not run
     - about 16.4
   * - 2. passive tracking: 20 kohm and 1 pF between c2 and the follower's
       bases, two diodes and 13 kohm from follower_base to gnd, 3.9 kohm
       pull-up, 1.1 kohm sink units
     - 11.87
     - 14.01
     - 9.44 / 5.31 / 2.12
     - 0.21 / 0.80
     - 0.378
     - 0.781 / 0.960 / 1.000
     - 1.72 (slow_hot)
     - not run
     - 19.8
   * - 3. servo to 1.3 times V(in), 5 kohm shift, 830 ohm sink units, 3.7 kohm
       pull-up
     - 13.84
     - 15.70
     - 10.68 / 6.47 / 2.75
     - 0.56 / 1.03
     - 0.427
     - 0.485 / 0.548 / 0.568
     - 1.20 (slow_cold)
     - not run
     - 22.1
   * - 4. servo to 1.2 times V(in), 2.5 kohm shift, 916 ohm sink units, 40 ohm
       follower collector, 5.1 pF Miller capacitor
     - 13.11
     - 14.70
     - not run
     - 0.482 (worst sample) / 0.81
     - 0.411
     - 0.511 / 0.589 / 0.611
     - 1.22 (slow_hot)
     - -46.66
     - not run
   * - 5. kept: servo to 1.13 times V(in), 890 ohm sink units, 2.97 kohm
       pull-up
     - 13.30
     - 14.97
     - 10.04 / 6.16 / 2.51
     - 0.570 (worst sample) / 0.85
     - 0.417
     - 0.526 / 0.604 / 0.627
     - 1.22 (slow_hot)
     - -46.75
     - 21.1

Attempt 1 is the plan's own point, checked with a bench source rather than a
circuit. Its noise is what the plan hoped for, but at 0.28 mA the sink's 1/gm
rivals its 150 ohm, so the crossover at 0 mA fell to 0.27 MHz from the
lighter core's 0.59 MHz at fast_hot, and the loop gain with 2 mA was 1.66
times that without. Attempt 2 made the shift from a string of two diodes and
a resistor, which tracks temperature but not the supply or the resistor
corner. Its standing current fell to 0.2 mA at both slow corners, where the
loop-gain ratio reached 1.72, while 1.1 kohm units left only 0.378 V inside
the sink. Attempt 3 held V(fb) with a servo, which took the supply and the
corners out of the standing current, but its target of 1.3 times V(in) still
gave R_F 0.3 mA at fast_hot, and the crossover there fell just under the
lighter core's. Attempt 4 put the target at 1.2 times V(in), where the shift
ran out at slow_cold: the servo railed there, its loop could not be measured,
and the start-up transient with 2 mA stopped at slow_hot. Attempt 5 puts more
of the standing current into the pull-up and keeps the servo conducting at
every corner (24 uA of shift current at slow_cold). The rows in the kept
design's schematic sweep were all met except noise_goal and psrr, which read
-9.98 dB at 1 MHz at fast_cold with 2 mA on the schematic.

**The pull-up is now a visible contributor.** At 2.97 kohm it makes 2.6
pA/rtHz at fast_hot, which the contributor table of the datasheet lists on
its own line. Moving more of the standing current into R_F would be quieter
and would keep the supply off in, but at slow_cold the servo can lower fb
only so far before it rails.

**The shift costs some HD3.** The 1 pF across the shift resistor and the
MOS's drain add to the follower's input, and the follower's base sees c2
through a capacitive divider. On the schematic at slow_hot HD3 went from
-52.30 dBc with the follower on c2 to -51.26 dBc, of which 0.37 dB is the
collector resistor, whose smaller Vce raises the follower's Cmu; a 2 pF
bypass gave back 0.34 dB and was not taken, for its area. The worst of the 16
mismatch samples at slow_hot is -46.75 dBc on the schematic; the samples are
new dice, since the devices added before the follower shift every draw after
them, and that sample has Q1 13 % under its target.

**The bleed went to 1.0 mA.** In the first extracted run of the kept design
(`signoff run signoff/onepeak.toml`, stopped once its hd3 runs were in) one
sample at slow_hot read -44.68 dBc against hd3_margin's -46 dBc, a sample in
which Q1 ran low and Q2 starved under the tone, as in the lighter core's
attempt 4. The bleed is now 1.02 mA (six 17 um fingers), which gives Q2
0.2 mA more in every sample and R_L 36 mV more drop. On the schematic the
nominal HD3 went from -51.14 to -51.72 dBc at slow_hot and from -54.81 to
-55.44 dBc at slow_cold, and the servo still draws 10 uA of shift current at
slow_cold.

**The planted sink fault that was not caught.** With the sink's emitter rppd
a third of their length (337 ohm), the loop_tracking testbench with a dark
and a lit copy in one deck lost its operating point at slow_cold and
fast_hot, so the row gave no value and signoff counted the fault as not
caught. Each copy alone found its operating point at slow_cold, so the
testbench now runs one copy and lights it between the two pairs of AC runs.
The patched core then reads 1.29 to 1.38 at tt, slow_hot and fast_cold, but
its operating point at 2 mA is still lost at slow_cold and fast_hot (gmin of
100 pS helped at slow_cold only), and the op testbench loses it at fast_hot
too, although a DC sweep of the photocurrent from zero reaches it. The case
stays in, listed in signoff/pending. A second sink slip, the emitter rppd at
the kit's 0.5 um minimum width (1780 ohm), saturates the sink at 2 mA: on
the patched, extracted core sink_vce reads 0.09 V at slow_hot and 0.16 V at
fast_hot (`signoff sim` op runs), and that fault is planted against sink_vce.
Slips in the limiter (its reference current or mirror ten times too large,
the sense resistor on in) moved HD3 at slow_hot by 0.6 dB at most, and the
reference PMOS's gate on gnd lost the operating point.

The figures of the kept design on the extracted core are in the README, from
the .ci/run of commit 883b8ce. The noise_goal row stays unmet in signoff/pending
with its best figure; its three recorded attempts (doc/attempts) are the
plan's point, the passive tracking shift and the servo.

Recovery from overload
----------------------

A photocurrent step that outruns the cancellation loop drives the shunt loop
out of its linear range. With 2 mA in 10 ns, fb falls until the follower
hands the whole tail to the AC-coupled load, c2 drops by more than a volt in
about a nanosecond, Q2 and then Q1 saturate, and the rest of the current
enters Q1's base. benches/overload.spice steps the photodiode model from 0
to 2 mA and back and prints the time until V(in) stays within 2 mV of its
final value after each edge (project rows overload_on and overload_off, at
most 5 us), the peak and dip of V(in) and Q2's least internal Vce.

**The stops were the solver, not the circuit.** With the 2 ns steps of the
start-up testbench, ngspice stopped 2 to 5 ns into the rising edge at 85 C
with a timestep too small in a Q1 or Q2 unit. With steps of at most 50 ps the
same circuit runs through, and c2, e2, fb and in each change direction at
most once: there is no oscillation. On the lighter core the stop point moved
with the largest step (0.5 to 2 ns all stopped) and with the edge's timing,
it stayed with Q1's self-heating or its quasi-saturation switched off, and
with a Gummel-Poon Q1 the stop moved to Q2. The stops cluster where Q1's
internal Vbc nears zero. An input limiter
(onepeak_limiter) keeps Q1 and Q2 out of deep saturation, but with 2 ns
steps some runs at 85 C still stopped while the limiter came in, so the
overload testbench first took steps of at most 0.25 ns. The start-up
testbench met the same stall at slow_hot with 2 mA in the .ci/run of commit
948c48b, 0.38 us into the supply ramp in a tail unit, and took 0.25 ns steps
too, 9 minutes a run. The landing CI of commit 4518879, with these runs in
the spec and again in a planted fault, took 71 minutes.

The stall goes away with the truncation error held at its estimated size
(`option trtol=1`, against ngspice's default of 7): the step then shrinks
ahead of the edge instead of after a failed Newton solve. Both testbenches now
take 2 ns steps with trtol=1. Run on the extracted core's decks of the two
CI runs above at all five corners, the start-up figures (settling time and
V(in) less V(rep), at 0 and 2 mA) agree with the 0.25 ns runs within one
2 ns step and 0.1 uV, and the overload figures within 3 ns, in 50 to 73 s a
run against 250 to 545 s. A user's transient with photocurrent edges of a
few ns needs the same option, or steps of 0.25 ns (README, Use).

**The limiter** compares fb with rep, the DC copy of V(in) that carries no
signal, shifted up by one Vbe at 1 uA. The sense unit conducts once fb falls
0.24 to 0.25 V under its operating point, past the HD3 tone's trough at 0.16
to 0.19 V, and a 1:1 PMOS mirror drives two clamp units at in through 31
kohm and 13 fF. A first limiter, drawn up on the lighter core, took its
reference from vcc as that core's fb did. fb now follows V(in) instead of the
supply, so it was not carried over. On the schematic the limiter costs 0.12 dB of HD3 at
slow_hot and 0.05 pA/rtHz of noise at fast_hot. Slower limiters (a 4 or 6 kohm
sense resistor with 30 or 50 fF) let Q2 saturate wherever they ran, and
still stopped the 2 ns runs at two corners each.

Photodiode bias filter
----------------------

With the photodiode's cathode on vcc, the junction's 150 fF coupled the
supply straight into in. onepeak_photodiode_filter feeds the cathode through
a 100 ohm rppd with 10 pF of cmim to gnd (two 5 pF plates, since the kit's
cmim stops at 8 pF), a corner near 160 MHz. The reverse bias across the
junction at 2 mA is 1.218 V at slow_cold (project row photodiode_bias, at
least 1 V). The largest gain from vcc to the load between 1 MHz and 6 GHz
(psrr, a stretch row at -10 dB) is -10.81 dB at worst, at slow_hot with
2 mA and at 6 GHz, and -12.03 dB at tt, on the extracted core (the README's
`make signoff` run). The first psrr run at tt, before the lighter core, gave -10.85 dB at 6 GHz,
where the review of the drawn core had measured +1.9 dB near 5 GHz with the
cathode on vcc. At 6 GHz the
figure is the amplifier's own path from vcc through R_L and the follower,
which the filter does not touch.

The pseudo-differential version
-------------------------------

onepeak_diff is two channels built from the single-ended cells, one bias
cell feeding both. Channel p carries the photodiode, channel n sees
onepeak_dummy (a 150 fF cmim, 9.95 um square, in series with a 20 ohm rppd,
hung from vpd) in the dummy mode or a second photodiode in the balanced mode.
cas and bias_ef are shared. Each channel needs its own pref (its PMOS mirror,
servo and limiter) and its own iop (its op-amp), so the bias cell's pref and
iop sinks moved into a cell of their own, onepeak_bias_branch, which the bias
cell instantiates where the sinks stood and onepeak_diff instantiates once
more for channel n. ngspice draws the mismatch of each device in the order of
the expanded netlist, and that order is unchanged: a DC run of the single-ended
circuit at slow_hot with the sample-8 seed gave the same Q1 and Qrep currents
to ten digits before and after the move (schematic core).

**The even-order estimate missed -50 dBc on its worst pair.** Before
onepeak_diff was built, the HD2 phasors of the hd3 testbench's 16 mismatch
samples in the .ci/run of commit 883b8ce (extracted core) were paired, each
pair standing for the two channels driven in antiphase: the fundamentals add
and the second harmonics subtract (`python3 -m onepeak.even_order FOLDER
CORNER`).

.. list-table::
   :header-rows: 1

   * - corner
     - worst of 120 pairs, dBc
     - worst of 8 disjoint pairs, dBc
   * - tt
     - -47.96
     - -55.75
   * - slow_cold
     - -48.14
     - -55.89
   * - slow_hot
     - -46.16 (samples 3 and 8)
     - -54.30
   * - fast_cold
     - -50.04
     - -57.30
   * - fast_hot
     - -47.58
     - -56.04

The single-ended HD2 keeps its phase within about 1 degree over the samples at
slow_hot, and its magnitude follows Q1's standing current: -40.15 dBc in
sample 3 (Q1's swing 31.6 % of its standing current) to -33.96 dBc in sample 8
(41.9 %), about I^-2.6. Q1's current over Qrep's moves from 1.82 to 2.06
between seeds in a DC run of the schematic at slow_hot, and the op-amp's
offset adds only about 1 %, so the spread is the 8 against 4 units of Q1 and
Qrep. The worst of 120 pairs pairs the two extreme samples. A 16-sample row
draws 16 independent pairs, which lands near the 94th percentile of the 120,
-50.4 dBc at slow_hot. Both say that the single-ended HD2 should come down.
Three changes to the core were tried against it, in `signoff sim` runs on a
working branch of the core: the hd3 testbench at slow_hot over the 16 samples,
then the rows that R_L and the bleed bound (schematic unless marked).

.. list-table::
   :header-rows: 1

   * - change
     - worst of 120 pairs / 94th percentile, dBc
     - what it cost
   * - R_L 222 ohm
     - -52.50 / -54.71 (15 samples, sample 11 lost its operating point)
     - the fb servo at its rail at slow_cold; least sink current 0.372 mA
   * - bleed 0.82 mA, R_L 166 ohm
     - -47.90 / -50.51
     - less loop gain, so worse: the wrong way
   * - R_L 222 ohm, Qrep feed 1.76 mA, bleed 1.34 mA (extracted)
     - -50.11 / -54.51
     - servo_loop_pm gives no value at slow_cold (servo at its rail),
       tia_loop_pm 59.5 deg, loop_tracking 1.229, power 29.51 mW

None is kept. The binding headroom is the fb servo at slow_cold, which sits
about 11 mV from its rail today, so I_RL times R_L cannot rise there, and a
larger R_L with more bleed starves Q2 in the samples where Q1 runs weak. Q1's
spread comes from the kit's 10 % area mismatch of every npn13G2 instance,
whatever its Nx, so only more Qrep units would match better, at about 2 mW. A
single rsil R_L of 217 ohm (+3100 ppm/K), whose drop is smaller at cold, kept
the servo where it is at slow_cold and screened at -52.49 dBc at slow_hot on
the schematic, but it needs a new placement in the drawn core and was not
built. The balanced testbench's own 16 samples draw 16 pairs, not the 120
of the estimate (below).

**The balanced testbench.** diff_balanced drives both inputs with 1 mA and a
300 uA tone at 1 GHz, in antiphase, and reads V(load_p) - V(load_n). Its HD2
over 16 samples at slow_hot reads -49.31 dBc at worst, sample 7 (.ci/run of
commit 4c6b84a), one sample over the row's -50 dBc, and -50.92, -51.06 and
-50.49 dBc at tt, slow_cold and fast_hot (make diff_sweep, below). Before the
servo feedforward added two devices to each servo, which moves every later
mismatch draw, the same testbench read -50.71 dBc at worst (sample 12). The
channels' own HD2 in sample 7 are -35.17 and -39.71 dBc, 4.5 dB apart, the
spread that the estimate above found. The row stays unmet, with the three
attempts on the core in doc/attempts.

**Supply rejection with one channel lit.** Without the feedforward below, the
dummy mode rejected vcc by 42.9 dB at tt with no photocurrent, but with 2 mA on
in_p only by 27.3 dB at 1 MHz at tt and 25.6 dB at fast_hot (diff_psrr
testbench, no mismatch). The cause is R13 of the design review, seen from the
output: below the cancellation loop's crossover the loop pins V(in) and so
Q1's current, so c2 follows vcc through R_L and the output follows c2, about
-13 dB at 1 MHz against -27 dB at 30 MHz where the shunt loop holds the output.
A run on the schematic with a separate supply for each block put that path in
the core (-12.8 dB at 1 MHz at tt), the other blocks and the reference under
-37 dB. With 2 mA channel p's sink has about 1.19 times channel n's
transconductance at tt, so the two channels hand
over between the two regimes at different frequencies and their outputs
differ. Two ways to make the op-amp's gain fall as the sink's rises lost the
operating point or the loop (doc/attempts). The kept fix takes the path away
instead: the servo's output reaches the shift NMOS's gate through 500 kohm of
rhigh, and 1 pF from that gate to vcc makes the shift sink the ripple that R_L
puts on c2 above about 300 kHz. At DC nothing changes, but the servo's loop
gains a pole near 300 kHz. Between the .ci/runs of commits 883b8ce and
4c6b84a the servo's phase margin fell from 79.6 to 70.7 degrees (fast_cold),
the cancellation loop's rose from 78.4 to 82.7 degrees at tt, loop_tracking
went from 1.216 to 1.229 (slow_hot), the slowest start-up from 1.71 us
(slow_hot) to 2.13 us (slow_cold) and overload_on from 2.64 to 2.83 us
(slow_hot), and the
single-ended stretch row psrr from -9.35 to -8.93 dB at slow_hot, because the
shift's gate now follows vcc at 6 GHz too. The dummy mode with 2 mA now reads -36.0 dB at tt,
-32.7 at fast_hot and -31.0 at slow_cold without mismatch.

At slow_cold the feedforward is weak, because the shift carries only about
2 uA there (the servo's target leaves R_F almost no room at slow_cold). Under
mismatch one channel's servo can cut the shift off, and that channel then has
no feedforward at all: the worst of 16 samples read -17.3 dB. The mismatch row
stays unmet (three attempts in doc/attempts, and the figures of the sweep
below).

**diff_tia_loop lost its operating point at fast_cold with 2 mA.** With the
two Middlebrook probes directly between each follower and its fb, ngspice
reported a NaN temperature in the first Newton steps and every fallback
failed, while the closed circuit, and the same deck with a 1 mohm resistor in
place of each probe, converged. Each probe now has 1 mohm in series, and the
load-side voltage is read between the probe and that resistor.

**Mismatch at every corner.** `make diff_sweep` runs the two mismatch rows of
onepeak_diff, balanced HD2 and supply rejection, over 16 samples at each of the
five corners (commit 7761692, whose circuits the later commits keep).

.. list-table::
   :header-rows: 1

   * - corner
     - supply rejection, 0 mA, worst of 16, dB
     - supply rejection, 2 mA, worst of 16, dB
     - samples over -30 dB, of 32
     - balanced HD2, worst of 16, dBc
     - balanced HD3, worst of 16, dBc
   * - tt
     - -26.88 (sample 14)
     - -27.00
     - 8
     - -50.92 (sample 7)
     - -51.39
   * - slow_cold
     - -21.45
     - -18.56 (sample 4)
     - 24
     - -51.06 (sample 7)
     - -51.77
   * - slow_hot
     - -24.09 (sample 14)
     - -24.40
     - 10
     - -49.31 (sample 7), missed
     - -48.78
   * - fast_cold
     - no value
     - no value
     - 4 runs lost the operating point
     - no value, sample 2 lost the operating point
     - no value
   * - fast_hot
     - -24.45
     - -24.31 (sample 7)
     - 5
     - -50.49 (sample 7)
     - -51.49

The rejection over mismatch misses at every corner where it ran, in two
places. With 2 mA the low end misses where one channel's servo has cut its
shift off (slow_cold above all). With no photocurrent the worst samples miss
at the band's top (5.73 GHz in slow_cold's sample 14; at tt no sample reads
above -39.5 dB at 1 MHz), where each channel's own supply gain is -9 to
-10 dB and the two part by mismatch; a run on the schematic with a supply for each block
puts that path in the core (-10.9 dB at 5.7 GHz at slow_hot with 2 mA, of
which the pull-up into in alone gives -21.8 dB), the same path that keeps
the single-ended stretch row psrr unmet. At fast_cold, 4 of the 32 supply
rejection runs and 1 of the 16 balanced runs lost the operating point
(sample 2 among them: gmin and source stepping, then the transient fallback,
fail, with a NaN temperature in the first Newton steps). A .nodeset on both
inputs, a smaller gmin and more Newton steps did not find it either, nor did
sample 2 with the servo as it was before the feedforward. With exactly
100 uA into iref, without the 200 kohm that every testbench sets beside the
source, the nominal dummy-mode circuit with 2 mA on in_p finds no operating
point at fast_cold either: gmin and source stepping fail, then the transient
fallback on a timestep too small. That deck was a copy of the diff_op
testbench's as signoff sim wrote it at commit 44d3fa3, set to fast_cold
(extracted core, no mismatch); with the 200 kohm in place it converges, in_p
at 0.882 V. These are failed checks, listed in signoff/pending. CI runs each
mismatch row at the corner named in the row, where every sample converged.

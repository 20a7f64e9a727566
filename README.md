# onepeak

onepeak is the receive front end of an analog RF-over-fiber remote radio chip on IHP SG13G2. It takes the current of a photodiode (150 fF, 20 ohm, 0 to 2 mA DC) and drives a back-terminated, AC-coupled 50 ohm load with 49 dBohm of transimpedance, flat from below 1 MHz to beyond 8.8 GHz, from 2.5 V +-5 % over -40 to 85 C, in 28.5 mW at tt. Its core is drawn and extracted, and the figures below are those of the extracted core inside the whole circuit, except where a column says schematic. A pseudo-differential version, onepeak_diff, builds two such channels from the same cells, for supply rejection with one photodiode and for even-order cancellation with two.

It is a single-ended, inductor-less shunt-feedback TIA. Q1 (8 unit npn13G2) with a 4-unit common-base cascode and a 180 ohm rppd load drives an 8-unit emitter follower, and R_F and the 50 ohm back termination both hang from the follower's output. A PMOS current source bleeds 1.0 mA of Q1's 3.2 mA into the cascode's emitter, which lets R_L be large for loop gain while Q2 keeps enough current under the HD3 tone. Q1 is biased at its minimum-noise collector current density j_opt, which the jopt testbench finds by a swept .noise of Q1 in its real input network: a copy of Q1 (Qrep, the bias device, 4 units at Q1's density, cascoded to Q1's Vce) is fed half of Q1's current from the same PMOS mirror, and a slow cancellation loop (a two-stage Miller op-amp and two RC low-passes) moves an 8-unit degenerated npn sink at the input until Q1's base voltage equals Qrep's. The sink also takes the DC photocurrent, so Q1 stays at its density whatever the supply, temperature and photocurrent. A third, slower loop (onepeak_servo) holds V(fb) at 1.13 times V(in) through a level shift between c2 and the follower's bases, so R_F carries only about 0.16 mA whatever the supply and temperature, and a 2.97 kohm pull-up from vcc carries most of the sink's standing current, 0.6 to 0.9 mA at every corner. The sink's transconductance then hardly follows its current, and its 890 ohm units are quieter than the lighter core's. An input limiter (onepeak_limiter) takes a photocurrent step that outruns the cancellation loop from in once fb leaves the range that the HD3 tone uses, so Q1 and Q2 stay out of deep saturation. The photodiode's cathode hangs from vpd, a 100 ohm and 10 pF filter on chip, which keeps supply ripple off the junction. Every cell finds its own operating point: no cell reads a testbench parameter, and a deck that holds only the supply, the reference, the photodiode and the load converges at every corner and in every mismatch sample.

```
 vcc ───┬───────────────┬──────────────────┬───────────────────┐
        R_L 180 ohm     40 ohm             │                   │
        ├── c2 ─ 2.5 kohm ∥ 1 pF ─┐        PMOS mirror         onepeak_bias ◄── iref ◄── 100 uA ∥ 200 kohm from vcc
        │                follower_base ─ Q3 (follower, 8 units)  pref, cas, bias_ef, iop
        │                    │             │
        │          shift NMOS ◄── level ◄── onepeak_servo: fb / 1.13 against low-pass(in)
 cas ── Q2 (4 units)         ├── follower ═ fb ─┬─ R_BT 50 ohm ─ out ─┤├─ 50 ohm
        │               tail (8 units)          │
        e2 ◄── bleed 1.0 mA, e2 clamp, e2 hold to erep
        │                                       │
  in ── Q1 (8 units) ◄── R_F 660 ohm ∥ C_F 10 fF
  │ ◄── pull-up 2.97 kohm from vcc
  │ ◄── onepeak_limiter: clamp units, on once fb falls 0.24 V under its operating point
  ├── sink (8 units, 890 ohm each) ◄─ ctl ◄─ op-amp ◄─ low-pass(in), low-pass(rep)
  photodiode ◄── vpd                                   Qrep (4 units, 2-unit cascode) ─ rep

 vcc ── 100 ohm ──┬── vpd (photodiode filter)
                10 pF
```

## Blocks

| cell | ports | contents |
|---|---|---|
| onepeak_core (drawn) | vcc gnd in out cas bias_ef pref rep ctl follower fb level | Q1, Q2, R_L, the level shift from c2 to the follower's bases with its NMOS, Q3 on a 40 ohm collector rppd and its tail, R_F with C_F, R_BT, the PMOS mirror from pref (bleed into e2, Qrep's feed), the e2 clamp and the e2 hold, Qrep with its cascode and helper follower, the sink with its ctl filter, the pull-up into in, cas decoupling |
| onepeak_bias | vcc gnd iref cas bias_ef pref iop | degenerated npn13G2 mirror from iref; sinks pref (200 uA) and iop (20 uA) through onepeak_bias_branch, makes cas (2 Vbe + 0.37 V) and bias_ef (replica of one tail unit) |
| onepeak_bias_branch | gnd iref cas pref iop | one channel's pref sink (4 units over rppd, NMOS cascode on cas) and iop sink |
| onepeak_opamp | vcc gnd inp inn out ibias | two-stage Miller op-amp, sg13_hv, PMOS input pair, 5.1 pF cmim with a nulling rppd, 50 kohm output load |
| onepeak_servo | vcc gnd fb in level pref | slow servo, about 50 kHz: a degenerated PMOS pair compares fb through a 13 and 100 kohm divider with the low-pass copy of in, and a 7.3 pF integrator sets the gate of the core's shift NMOS through 500 kohm of rhigh; 1 pF from that gate to vcc makes the shift sink R_L's supply ripple above about 300 kHz |
| onepeak_limiter | vcc gnd in fb rep pref | input limiter: a sense unit compares fb with rep shifted up by one Vbe, and a PMOS mirror drives two clamp units that take the photocurrent from in once fb falls 0.24 V under its operating point |
| onepeak_lowpass | a b gnd | 12 kohm rppd and 0.73 pF cmim, one on in and one on rep |
| onepeak_photodiode_filter | vcc gnd vpd | 100 ohm rppd from vcc and 10 pF of cmim to gnd; vpd is the photodiode's cathode |
| onepeak_dummy | vpd dummy | 150 fF cmim in series with a 20 ohm rppd, channel n's input load in the dummy mode |
| onepeak_open, onepeak | vcc gnd in out iref vpd (onepeak_open adds follower fb opamp_out ctl servo_out level) | the seven blocks, with estimated wire loads on cas, rep, ctl, vpd, level and the limiter's branches of in and fb; onepeak_open leaves the shunt loop, the cancellation loop and the servo open for the loop testbenches, onepeak closes them |
| onepeak_diff_open, onepeak_diff | vcc gnd in_p in_n out_p out_n iref vpd dummy (onepeak_diff_open adds each channel's loop ports) | two channels of onepeak_core, op-amp, two low-passes, servo and limiter, one bias cell with a second bias branch, the photodiode filter and the dummy |

## The pseudo-differential version

onepeak_diff builds the front end twice from the same cells, so that the receiver behind it can take V(out_p) - V(out_n). Channel p carries the photodiode. Channel n is the dummy input stage: an identical channel whose input sees onepeak_dummy, a 150 fF cmim in series with 20 ohm of rppd hung from vpd like the photodiode's cathode (dummy mode), or a second photodiode with the complementary optical signal (balanced mode). Ripple on vpd reaches in_p through the junction and in_n through the dummy, and the channels' own supply paths match, so the difference rejects both. In the balanced mode the transimpedance doubles and the channels' HD2 cancels as far as they match. One bias cell feeds both cores with cas and bias_ef. Each channel has its own pref and iop sinks (onepeak_bias_branch), op-amp, low-passes, servo, limiter and Qrep, because the channels carry different photocurrents and each Q1 matches best the Qrep beside it.

```
 vcc ── 100 ohm ──┬── vpd ──────────┬────────────────────────┐
                10 pF          photodiode              onepeak_dummy (150 fF, 20 ohm)
                                    │                        │
                                  in_p                     dummy ═ in_n   (dummy mode)
                                    │                        │   balanced: a second photodiode on in_n
                        channel p: onepeak_core,      channel n: the same cells
                        op-amp, two low-passes,
                        servo, limiter
                                    │                        │
                   50 ohm ─┤├── out_p                      out_n ──┤├─ 50 ohm
 vcc ─ 100 uA ∥ 200 kohm ─► iref ─► onepeak_bias ─► cas, bias_ef (both cores), pref_p, iop_p
                                     onepeak_bias_branch ─► pref_n, iop_n
```

| port | use |
|---|---|
| vcc, gnd | supply, 2.5 V +-5 % |
| in_p | photodiode anode |
| in_n | joined to dummy (dummy mode), or a second photodiode's anode (balanced mode) |
| out_p, out_n | back-terminated outputs, each AC-coupled to 50 ohm |
| iref | reference: 100 uA from vcc with 200 kohm in parallel, about 107 uA at tt; every whole-circuit figure is at this source |
| vpd | photodiode cathode, the bias filter's output |
| dummy | the dummy's free end, left open in the balanced mode |

onepeak_diff_open adds follower, fb, opamp_out, ctl, servo_out and level for each channel (suffix _p, _n), where the loop testbenches break the loops.

Results of onepeak_diff, from the same .ci/run of commit 4c6b84a as the single-ended results below (extracted core in both channels). Typical is tt, 2.5 V, 27 C; worst is the worst of the five corners, at 0 and 2 mA where the row asks for both. The mismatch rows run at the corner where they bind, and `make diff_sweep` runs them at every corner (doc/design_notes.rst, The pseudo-differential version).

| mode | figure | limit | tt | worst (where) |
|---|---|---|---|---|
| dummy | differential transimpedance at 1 GHz, 0 and 2 mA on in_p | >= 46 dBohm | 49.31 | 48.73 (fast_hot, 2 mA) |
| dummy | upper -3 dB frequency | >= 6 GHz | 10.92 | 8.86 (slow_hot, 2 mA) |
| dummy | peaking | <= 1.5 dB | 0.98 | 1.09 (fast_hot, 2 mA) |
| dummy | lower -3 dB frequency | <= 20 MHz | 0.57 | 0.66 (fast_cold, 2 mA) |
| dummy | average input noise, 20 MHz to 6 GHz, no photocurrent | <= 25 pA/rtHz | 18.72 | 21.02 (fast_hot) |
| dummy | vcc to the differential output, 1 MHz to 6 GHz, no photocurrent | <= -30 dB | -42.71 | -33.08 (slow_hot) |
| dummy | same, 2 mA on in_p | <= -30 dB | -36.01 | -30.99 (slow_cold, 2 mA) |
| dummy | same, 16 mismatch samples at slow_cold, 0 and 2 mA | <= -30 dB | - | -18.56 (slow_cold, 2 mA, sample 4) |
| dummy | supply power, no photocurrent | <= 60 mW | 55.82 | 55.82 (tt) |
| dummy | largest HBT Vce at 2.625 V, 85 C, both channels and the bias | <= 1.6 V | 1.530 | 1.557 (ff process, 0 mA) |
| dummy | shunt loop phase margin, lesser channel | >= 45 deg | 71.3 | 68.5 (fast_cold, 0 mA) |
| dummy | cancellation loop phase margin, lesser channel | >= 60 deg | 82.7 | 81.1 (fast_hot, 2 mA) |
| dummy | start-up settling, later channel, 2 mA on in_p | <= 20 us | 1.33 | 1.74 (slow_cold, 2 mA) |
| dummy | V(in) - V(rep) after start-up, larger channel | within +-5 mV | 0.52 | 0.69 (slow_hot, 2 mA) |
| balanced | HD2, 300 uA at 1 GHz over 1 mA each, antiphase, 16 samples at slow_hot | <= -50 dBc | - | -49.31 (slow_hot, sample 7) |
| balanced | HD3, same tones | <= -40 dBc | -52.48 | -49.80 (slow_hot) |

In the balanced mode the transimpedance of the difference over one photodiode's tone is 55.31 dBohm at tt and 54.75 dBohm at worst (fast_hot), about 6 dB above one channel. Two rows are unmet and listed in signoff/pending with their three recorded attempts: supply rejection over mismatch, where a channel's servo can cut its level shift off at slow_cold and the channels' own supply paths part near 5.7 GHz, and the balanced HD2, one sample of 16 over the limit at slow_hot.

The photodiode testbench model is in benches/photodiode.spice (cathode at vpd, anode at in). The core's layout (layout/onepeak_core.py, 121.8 x 109.9 um) puts Q1 and Qrep in one common-centroid array of two rows with dummy units at their ends, the sink, R_F, C_F and the pull-up beside Q1 at the input, the follower with its tail and its collector rppd on the output side, and the shift capacitor, NMOS and resistors beside the MIM capacitors.

![onepeak_core layout](doc/onepeak_core_layout.png)

## Results

The summary below is from the .ci/run of commit 4c6b84a on a fresh clone (`make test`: the extracted core, capacitance only, in the whole circuit, the other blocks schematic), which ended SIGNOFF OPEN with model_hd3, noise_goal, diff_psrr_mismatch, diff_balanced_hd2 and one planted sink fault open (see signoff/pending). The datasheet (doc/datasheet.rst) is from the run of commit 883b8ce, before the servo's supply feedforward, and says so. Typical is tt, 2.5 V, 27 C; worst is the worst of the five corners, at 0 and 2 mA where the row asks for both.

| figure | limit | tt | worst (where) |
|---|---|---|---|
| transimpedance at 1 GHz into 50 ohm, .ac | >= 46 dBohm | 49.19 | 48.61 (fast_hot, 2 mA) |
| transimpedance in a transient, 1 GHz, 100 uA | >= 46 dBohm | 49.19 | 48.62 (fast_hot) |
| upper -3 dB frequency | >= 6 GHz | 10.54 | 8.56 (slow_hot, 2 mA) |
| peaking | <= 1.5 dB | 1.09 | 1.21 (fast_hot, 2 mA) |
| lower -3 dB frequency | <= 20 MHz | 0.56 | 0.65 (fast_cold, 2 mA) |
| average input noise, 20 MHz to 6 GHz | <= 25 pA/rtHz (18 stretch) | 13.41 | 15.07 (fast_hot) |
| HD3, 300 uA at 1 GHz over 1 mA | <= -40 dBc | -52.95 | -50.04 (slow_hot) |
| transimpedance change, 0 to 2 mA | <= 1 dB | 0.006 | 0.010 (slow_hot) |
| supply power, no photocurrent | <= 60 mW | 28.41 | 28.41 (tt) |
| largest HBT Vce at 2.625 V, 85 C | <= 1.6 V | 1.529 | 1.557 (ff process, 0 mA) |
| .ac against S-parameters converted to the photodiode | <= 0.3 dB | 0.065 | 0.072 (fast_hot) |
| shunt loop phase margin | >= 45 deg | 70.4 | 68.5 (slow_cold, 0 mA) |
| cancellation loop phase margin | >= 60 deg | 82.7 | 81.1 (fast_hot, 2 mA) |
| start-up settling after a 1 us supply ramp | <= 20 us | 1.48 | 2.13 (slow_cold, 0 mA) |
| transimpedance at 1 GHz, 16 mismatch samples | >= 46 dBohm | 49.08 (least) | tt only |
| model against transistors, transimpedance at 1 GHz | <= 0.5 dB | 0.16 | 0.18 (fast_hot) |
| IM3, 150 uA tones at 2.40 and 2.41 GHz (model) | <= -45 dBc (stretch) | -57.73 | -55.79 (slow_hot) |
| transimpedance of the core alone at 1 GHz (signoff/onepeak_core.toml) | >= 46 dBohm | 49.22 | 48.64 (fast_hot, 2 mA) |

The project's own rows, in the same run, over 16 fixed-seed mismatch samples at each of the five corners where a row has samples:

| row | limit | worst (where) |
|---|---|---|
| transimpedance at 1 GHz over mismatch | >= 46 dBohm | 48.49 (fast_hot, sample 8) |
| transimpedance at 1 GHz in a deck written as a user would (user_deck) | >= 46 dBohm | 48.48 (fast_hot, sample 8) |
| HD3 over mismatch | <= -40 dBc | -46.16 (slow_hot, sample 8) |
| HD3 over mismatch, 6 dB inside the limit (hd3_margin) | <= -46 dBc | -46.16 (slow_hot, sample 8) |
| Q1's swing under the HD3 tone over its standing current | <= 50 % | 43.3 (slow_cold, sample 8) |
| standing sink current, no photocurrent | >= 0.2 mA | 0.483 (slow_cold, sample 3) |
| peaking over mismatch | <= 1.5 dB | 1.13 (fast_cold, sample 8) |
| base current of Qrep's cascode over its current | <= 1 % | 0.39 (slow_hot, sample 13) |
| least internal Vce of a sink unit, 2 mA, 2.625 V, 85 C | >= 0.4 V | 0.417 (slow_cold, 2 mA) |
| reverse bias across the photodiode at 2 mA (photodiode_bias) | >= 1 V | 1.218 (slow_cold, 2 mA) |
| V(in) - V(rep) after start-up, 0 and 2 mA | within +-5 mV | 0.70 (slow_hot, 2 mA) |
| bias density against j_opt (tt) | within +-15 % | -11.1 (tt) |
| supply power at tt, no photocurrent (power_light) | <= 30 mW | 28.41 (tt) |
| loop gain with 2 mA over that without, as crossovers (loop_tracking) | <= 1.25 | 1.229 (slow_hot) |
| phase margin of the fb servo (servo_loop_pm) | >= 60 deg | 70.7 (fast_cold, 0 mA) |
| cancellation loop phase margin at 1 mA (dc_loop_pm_1ma) | >= 60 deg | 81.4 (fast_hot, 1 mA) |
| peaking at 1 mA (peaking_1ma) | <= 1.5 dB | 1.15 (fast_hot, 1 mA) |
| upper -3 dB frequency at 1 mA (f_high_1ma) | >= 6 GHz | 8.59 (slow_hot, 1 mA) |
| recovery after a 0 to 2 mA step in 10 ns (overload_on) | <= 5 us | 2.83 (slow_hot) |
| recovery after a 2 mA to 0 step in 10 ns (overload_off) | <= 5 us | 1.11 (slow_hot) |
| average input noise, held where the dummy mode stays near 17 (noise_goal) | <= 12 pA/rtHz | 15.07 (fast_hot) |
| largest gain from vcc to the load, 1 MHz to 6 GHz (psrr, stretch) | <= -10 dB | -8.93 (slow_hot, 2 mA) |
| model's HD3 less the hd3 testbench's, 300 uA at 1 GHz | within +-1.5 dB | -2.20 (slow_hot) |

The behavioural model (onepeak/model.py, fitted at each corner by the model bench, onepeak/fit.py, from block testbenches on the extracted core) agrees with the transistors on transimpedance at 1 GHz within 0.18 dB, but its HD3 reads up to 2.2 dB under the hd3 testbench's (slow_hot), and its IM3 is optimistic too (doc/datasheet.rst, Linearity). The row model_hd3 stays unmet after three recorded attempts (doc/attempts, and doc/design_notes.rst, Model).

signoff's own table of this run (build/signoff/onepeak/spec/table.md) marks every row "on the schematic"; each run's netlist holds onepeak_core as extracted by Magic, and signoff/pending keeps that as a tool item.

Schematic against extracted core on the lighter core, before the quieter sink, for the figures that the layout moves most. The schematic figures come from `make hd3_schematic` and `make cin_sweep`; the extracted figures from the run above and `make cin_sweep`.

| figure | schematic core | extracted core |
|---|---|---|
| HD3, worst corner over 16 mismatch samples | -50.73 dBc (slow_hot) | -49.37 dBc (slow_hot) |
| HD3 at slow_hot, no mismatch | -52.41 dBc | -51.56 dBc |
| upper -3 dB frequency, slow_hot, 2 mA | 8.67 GHz | 8.89 GHz |
| same with 25 fF added at in | 8.19 GHz | 8.38 GHz |
| same with 50 fF added at in | 7.74 GHz | 7.92 GHz |
| capacitance of the in net | devices only | 25.6 fF of wiring (16.6 fF to gnd, 5.1 fF to rep) |

Mismatch draws follow the device list, so the schematic's and the extracted core's worst samples are not the same die. In the .ci/run of commit 883b8ce the jopt testbench (tt) puts j_opt at 7.18 mA/um2 with the sink and the pull-up at the input, and the bias sets the density 11.1 % under it, which costs 0.002 pA/rtHz of the jopt testbench's average noise (13.271 against 13.269).

## Use

Two commands do everything, from a clone with IHP SG13G2 under $PDK_ROOT, ngspice, KLayout's Python ($PYTHON_EXE) and signoff on the PATH:

    make          # set-up, the core's layout, then the whole circuit at tt: every whole-circuit testbench and jopt
    make test     # set-up, pytest, the core's layout, signoff run on both configurations, then signoff/pending

The set-up makes a Python virtual environment in build/venv from requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest). `make layout` draws build/gds/onepeak_core.gds, which is never committed. .ci/run calls `make test`; on a fresh clone of commit 4c6b84a, with an empty HOME and the shared folder beside it, it ran for 39.2 min (2353 s) on 8 cores and passed (SIGNOFF OPEN, as under Results). onepeak_diff's testbenches added about 10 min to the 29.2 min of commit 883b8ce, with each of its mismatch rows at one corner; `make diff_sweep` takes the other corners out of CI.

signoff is the project's sign-off tool and must be installed. `signoff run signoff/onepeak_core.toml` checks the drawn core (DRC, LVS, extraction) and runs the core testbench on its extracted netlist at every corner. `signoff run signoff/onepeak.toml` runs every testbench at the five corners of the specification with the extracted core, with fixed-seed mismatch where a row asks for it, holds each figure to its limit, and plants the faults of tests/faults in a copy to show that a row catches each. The last line of either is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the project's one list of what is not met or not built yet; the model's HD3 agreement, the noise goal, onepeak_diff's supply rejection over mismatch and its balanced HD2 (each out of reach, with three attempts), the stretch supply rejection, one planted sink fault, the fast_cold convergence that make diff_sweep found and the tool's view label are there now.

The model bench alone, at one corner, is `signoff sim signoff/onepeak.toml model --corner tt` (it exits 1 where model_hd3 is unmet). The user deck, benches/user.spice, shows how to instantiate onepeak: a supply, the reference, the photodiode from vpd and the load, with no solver start or option of its own. A transient that steps the photocurrent by a milliampere or more within a few ns, or ramps the supply, must set `option trtol=1` (as benches/overload.spice and benches/startup.spice do) or limit ngspice's step to 0.25 ns. With the default trtol and 2 ns steps, ngspice stops 2 to 5 ns into such an edge at 85 C on a timestep too small in a Q1 or Q2 unit; it is a stall of the solver, not of the circuit (doc/design_notes.rst, Recovery from overload). Other targets: `make hd3_schematic` runs the hd3 testbench over mismatch on the schematic core at every corner, `make cin_sweep` records the upper -3 dB frequency at slow_hot against capacitance added at in, `make crossed` runs the block testbenches and the whole circuit's op and ac at ten corners that cross the locked ones (results in doc/design_notes.rst, Crossed corners), `make diff_sweep` runs the two mismatch rows of onepeak_diff (supply rejection, balanced HD2) at every corner, about 40 min on 8 cores (results in doc/design_notes.rst, The pseudo-differential version), `make two_tone` runs the two-tone transient (150 uA at 2.40 and 2.41 GHz over 1 mA) at tt and slow_hot, about an hour, and `make plots` remakes the datasheet's PNGs in doc/ from their own runs.

## Files

| path | contents |
|---|---|
| circuits/ | one cell a file and the two top levels (onepeak.spice, onepeak_diff.spice) |
| layout/ | the script that draws onepeak_core from the kit's cells |
| benches/ | ngspice testbenches, one a figure group, plus the user deck, the block testbenches core, bias and opamp (which the model bench also runs), noise contributors for the datasheet, and the two-tone testbench with its own configuration (two_tone.toml) |
| onepeak/ | measurement code run after the testbenches (raw file reader, noise average, coherent harmonics and two-tone products, S-parameter conversion, loop margins, HBT Vce from the cells, noise contributors, j_opt), the behavioural model (model.py), the model bench that fits it (fit.py) and the plots (plots.py) |
| signoff/ | the locked limits, the project's two configurations and the pending list |
| doc/ | datasheet, design review, design notes, the recorded attempts of the rows out of reach (doc/attempts), and the plots (made by `make plots`, and the layout by layout/onepeak_core.py --png) |
| tests/ | pytest cases for the measurement code, the model and its fit; tests/cases holds the small decks they run, tests/faults the planted faults |

# onepeak

onepeak is the receive front end of an analog RF-over-fiber remote radio chip on IHP SG13G2. It takes the current of a photodiode (150 fF, 20 ohm, 0 to 2 mA DC) and drives a back-terminated, AC-coupled 50 ohm load with 49 dBohm of transimpedance, flat from below 1 MHz to beyond 9 GHz, from 2.5 V +-5 % over -40 to 85 C. Its core is drawn and extracted, and the figures below are those of the extracted core inside the whole circuit, except where a column says schematic.

It is a single-ended, inductor-less shunt-feedback TIA. Q1 (8 unit npn13G2) with a common-base cascode and a 170 ohm rppd load drives a 16-unit emitter follower, and R_F and the 50 ohm back termination both hang from the follower's output. A PMOS current source bleeds 1.4 mA of Q1's 3.2 mA into the cascode's emitter, which lets R_L be large for loop gain and keeps Q1's swing under the HD3 tone at about a third of its current. Q1 is biased at its minimum-noise collector current density j_opt, which the jopt testbench finds by a swept .noise of Q1 in its real input network: a copy of Q1 (Qrep, the bias device, 8 units like Q1 and cascoded to Q1's Vce) is fed Q1's current from the same PMOS mirror, and a slow cancellation loop (a two-stage Miller op-amp and two RC low-passes) moves an 8-unit degenerated npn sink at the input until Q1's base voltage equals Qrep's. The sink also takes the DC photocurrent, so Q1 stays at its density whatever the supply, temperature and photocurrent.

```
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
```

## Blocks

| cell | ports | contents |
|---|---|---|
| onepeak_core (drawn) | vcc gnd in out cas bias_ef pref rep ctl follower fb | Q1, Q2, R_L, Q3 and its tail, R_F with C_F, R_BT, the PMOS mirror from pref (bleed into e2, Qrep's feed), the e2 clamp, Qrep with its cascode and helper follower, the sink with its ctl filter, cas decoupling |
| onepeak_bias | vcc gnd iref cas bias_ef pref iop | degenerated npn13G2 mirror from iref; sinks pref (200 uA) and iop (20 uA), makes cas (2 Vbe + 0.37 V) and bias_ef (replica of one tail unit) |
| onepeak_opamp | vcc gnd inp inn out ibias | two-stage Miller op-amp, sg13_hv, PMOS input pair, 6.1 pF cmim with a nulling rppd, 50 kohm output load |
| onepeak_lowpass | a b gnd | 12 kohm rppd and 0.73 pF cmim, one on in and one on rep |
| onepeak_open, onepeak | vcc gnd in out iref (onepeak_open adds follower fb opamp_out ctl) | the four blocks, with estimated wire loads on cas, rep and ctl; onepeak_open leaves both loops open for the loop testbenches, onepeak closes them |

The photodiode testbench model is in benches/photodiode.spice (cathode at vcc, anode at in). The core's layout (layout/onepeak_core.py, 122 x 105 um) puts Q1 and Qrep in one common-centroid array of two rows with dummy units at their ends, the sink, R_F, C_F and the pull-up beside Q1 at the input, and the follower with its tail on the output side.

![onepeak_core layout](doc/onepeak_core_layout.png)

## Results

The datasheet, doc/datasheet.rst, holds every row with its limit, typical and worst figure and the view and run that made it, with the pins, operating conditions, output offset, HD2, return loss, power at each corner, noise contributors, the behavioural model's figures and the plots. The summary below is from the same `make signoff` run: the extracted core (capacitance only) in the whole circuit, the other three blocks schematic. Typical is tt, 2.5 V, 27 C; worst is the worst of the five corners, at 0 and 2 mA where the row asks for both.

| figure | limit | tt | worst (where) |
|---|---|---|---|
| transimpedance at 1 GHz into 50 ohm, .ac | >= 46 dBohm | 49.49 | 48.96 (fast_hot, 2 mA) |
| transimpedance in a transient, 1 GHz, 100 uA | >= 46 dBohm | 49.49 | 48.96 (fast_hot) |
| upper -3 dB frequency | >= 6 GHz | 11.25 | 9.22 (slow_hot, 2 mA) |
| peaking | <= 1.5 dB | 0.74 | 0.85 (fast_hot, 2 mA) |
| lower -3 dB frequency | <= 20 MHz | 0.56 | 0.67 (fast_cold, 2 mA) |
| average input noise, 20 MHz to 6 GHz | <= 25 pA/rtHz (18 stretch) | 13.97 | 16.59 (fast_hot) |
| HD3, 300 uA at 1 GHz over 1 mA | <= -40 dBc | -52.26 | -50.04 (slow_hot) |
| transimpedance change, 0 to 2 mA | <= 1 dB | 0.007 | 0.011 (slow_hot) |
| supply power, no photocurrent | <= 60 mW | 44.66 | tt only |
| largest HBT Vce at 2.625 V, 85 C | <= 1.6 V | 1.37 | 1.41 (fast_cold and fast_hot process) |
| .ac against S-parameters converted to the photodiode | <= 0.3 dB | 0.006 | 0.010 (slow_hot) |
| shunt loop phase margin | >= 45 deg | 74.6 | 72.7 (slow_cold, 0 mA) |
| cancellation loop phase margin | >= 60 deg | 84.8 | 84.0 (fast_hot, 2 mA) |
| start-up settling after a 1 us supply ramp | <= 20 us | 1.47 | 1.74 (slow_hot, 0 mA) |
| transimpedance at 1 GHz, 16 mismatch samples | >= 46 dBohm | 49.40 (least) | tt only |
| output DC level, 16 mismatch samples (reported) | no limit | 1336 mV mean, 93 mV at 3 sigma | tt only |
| model against transistors, transimpedance at 1 GHz | <= 0.5 dB | 0.022 | 0.028 (slow_hot) |
| IM3, 150 uA tones at 2.40 and 2.41 GHz (model) | <= -45 dBc (stretch) | -58.69 | -56.82 (slow_hot) |

The project's own rows, in the same run, over 16 fixed-seed mismatch samples at each of the five corners where a row has samples:

| row | limit | worst (where) |
|---|---|---|
| transimpedance at 1 GHz over mismatch | >= 46 dBohm | 48.87 (fast_hot) |
| HD3 over mismatch | <= -40 dBc | -46.94 (slow_hot) |
| Q1's swing under the HD3 tone over its standing current | <= 50 % | 40.1 (slow_cold) |
| standing sink current, no photocurrent | >= 0.2 mA | 0.221 (slow_cold) |
| peaking over mismatch | <= 1.5 dB | 0.77 (fast_hot) |
| base current of Qrep's cascode over its current | <= 1 % | 0.38 (slow_hot) |
| least internal Vce of a sink unit, 2 mA, 2.625 V, 85 C | >= 0.4 V | 0.428 (slow process) |
| V(in) - V(rep) after start-up, 0 and 2 mA | within +-5 mV | 0.69 (slow_hot, 2 mA) |
| bias density against j_opt (tt) | within +-15 % | -10.1 |
| model's HD3 less the hd3 testbench's, 300 uA at 1 GHz | within +-1.5 dB | -3.35 (slow_cold), unmet |

The behavioural model (onepeak/model.py, fitted at each corner by the model bench, onepeak/fit.py, from block testbenches on the extracted core) agrees with the transistors on transimpedance at 1 GHz within 0.03 dB, but its HD3 reads 2.1 to 3.4 dB under the hd3 testbench's at every corner and its IM3 about 6 dB under the transistor two-tone run (`make two_tone`: -52.86 dBc at tt, -51.11 dBc at slow_hot). The row model_hd3 stays unmet after three recorded attempts (doc/attempts, and doc/design_notes.rst, Model).

signoff's own table of this run (build/signoff/onepeak/spec/table.md) marks every row "on the schematic"; each run's netlist holds onepeak_core as extracted by Magic, and signoff/pending keeps that as a tool item.

Schematic against extracted core, for the figures that the layout moves most. The schematic figures come from `signoff sim signoff/onepeak.toml hd3 --corner CORNER --schematic` at each corner and from `make cin_sweep`; the extracted figures from the run above and `make cin_sweep`.

| figure | schematic core | extracted core |
|---|---|---|
| HD3, worst corner over 16 mismatch samples | -45.87 dBc (slow_hot) | -46.94 dBc (slow_hot) |
| HD3 at slow_hot, no mismatch | -51.21 dBc | -50.04 dBc |
| upper -3 dB frequency, slow_hot, 2 mA | 8.88 GHz | 9.22 GHz |
| same with 25 fF added at in | 8.40 GHz | 8.71 GHz |
| same with 50 fF added at in | 7.95 GHz | 8.24 GHz |
| capacitance of the in net | devices only | 27.6 fF of wiring (17.0 fF to gnd, 7.2 fF to rep) |

Mismatch draws follow the device list, so the schematic's and the extracted core's worst samples are not the same die. The jopt testbench (same run, tt) puts j_opt at 7.06 mA/um2 with the sink at the input, and the bias sets the density 10 % under it, which costs less than 0.01 pA/rtHz of average noise. The aim of 10 dB of HD3 margin at the worst corner over mismatch was not reached: the margin is 6.9 dB on the extracted core and 5.9 dB on the schematic, under the 6 dB asked of it, since R_L came down to 170 ohm to give the sink its standing current at slow_cold (doc/design_notes.rst, Margins before drawing, and The sink ran short at slow_cold again; signoff/pending, hd3_margin).

## Use

Two commands do everything, from a clone with IHP SG13G2 under $PDK_ROOT, ngspice, KLayout's Python ($PYTHON_EXE) and signoff on the PATH:

    make          # set-up, the core's layout, then the whole circuit at tt: every whole-circuit testbench and jopt
    make test     # set-up, pytest, the core's layout, signoff run on both configurations, then signoff/pending

The set-up makes a Python virtual environment in build/venv from requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest). `make layout` draws build/gds/onepeak_core.gds, which is never committed. .ci/run calls `make test`; on a fresh clone with an empty HOME it took 19 minutes 53 seconds and, in a second run after a clean-up of the scripts, 25 minutes 33 seconds on this 8-core machine, and both runs' signoff figures were the same to the last digit as those of the `make signoff` run in the datasheet.

signoff is the project's sign-off tool and must be installed. `signoff run signoff/onepeak_core.toml` checks the drawn core (DRC, LVS, extraction) and runs the core testbench on its extracted netlist at every corner. `signoff run signoff/onepeak.toml` runs every testbench at the five corners of the specification with the extracted core, with fixed-seed mismatch where a row asks for it, holds each figure to its limit, and plants the faults of tests/faults in a copy to show that a row catches each. The last line of either is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the project's one list of what is not met or not built yet; the model's HD3 agreement (out of reach, with its three attempts), the HD3 margin aim, a crossed-corner solver start and the tool's view label are there now.

The model bench alone, at one corner, is `signoff sim signoff/onepeak.toml model --corner tt` (it exits 1 while model_hd3 is unmet). Other targets: `make start` regenerates the solver start (circuits/onepeak_start.spice and circuits/onepeak_core_start.spice) after any change to a circuit or the layout, `make cin_sweep` records the upper -3 dB frequency at slow_hot against capacitance added at in, `make crossed` runs the block testbenches and the whole circuit's op and ac at ten corners that cross the locked ones (results in doc/design_notes.rst, Crossed corners), `make two_tone` runs the two-tone transient (150 uA at 2.40 and 2.41 GHz over 1 mA) at tt and slow_hot, about 50 minutes, and `make plots` remakes the datasheet's PNGs in doc/ from their own runs.

## Files

| path | contents |
|---|---|
| circuits/ | one cell a file, the top level, and the generated solver start |
| layout/ | the script that draws onepeak_core from the kit's cells |
| benches/ | ngspice testbenches, one a figure group, plus the start testbench, the block testbenches core, bias and opamp (which the model bench also runs), noise contributors for the datasheet, and the two-tone testbench with its own configuration (two_tone.toml) |
| onepeak/ | measurement code run after the testbenches (raw file reader, noise average, coherent harmonics and two-tone products, S-parameter conversion, loop margins, HBT Vce from the cells, noise contributors, j_opt, solver start fit), the behavioural model (model.py), the model bench that fits it (fit.py) and the plots (plots.py) |
| signoff/ | the locked limits, the project's two configurations and the pending list |
| doc/ | datasheet, design review, design notes, the model_hd3 attempts, and the plots (made by `make plots`, and the layout by layout/onepeak_core.py --png) |
| tests/ | pytest cases for the measurement code, the model and its fit; tests/cases holds the small decks they run, tests/faults the planted faults |

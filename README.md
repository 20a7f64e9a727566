# onepeak

onepeak is the receive front end of an analog RF-over-fiber remote radio chip on IHP SG13G2. It takes the current of a photodiode (150 fF, 20 ohm, 0 to 2 mA DC) and drives a back-terminated, AC-coupled 50 ohm load with 49 dBohm of transimpedance, flat from below 1 MHz to beyond 6 GHz, from 2.5 V +-5 % over -40 to 85 C.

It is a single-ended, inductor-less shunt-feedback TIA. Q1 (8 unit npn13G2) with a common-base cascode and an rppd load drives an emitter follower, and R_F and the 50 ohm back termination both hang from the follower's output. Q1 is biased at its minimum-noise collector current density j_opt, which the jopt testbench finds by a swept .noise of Q1 in its real input network: a copy of Q1 (Qrep, the bias device, 8 units like Q1 and cascoded to Q1's Vce) is fed at j_opt from the bias cell, and a slow cancellation loop (a two-stage Miller op-amp and two RC low-passes) moves a degenerated npn sink at the input until Q1's base voltage equals Qrep's. The sink also takes the DC photocurrent, so Q1 stays at j_opt whatever the supply, temperature and photocurrent.

```
 vcc ────┬────────────────────────┬────────────────────┐
         R_L (rppd)               │                    │
         ├─ c2 ─────────────── Q3 (follower, 8 units)  onepeak_bias ◄── iref (100 uA)
 cas ─── Q2 (cascode)             ├─ follower ═ fb ─ R_BT ─ out ─┤├─ 50 ohm
         │ e2 ◄── bleed (PMOS)    │            │
  in ─── Q1 (8 units) ◄── R_F ────┼────────────┘      pref, cas, bias_ef, iop
  │                          tail (8 npn units, 0.3 V degeneration)
  ├── sink (npn, 110 ohm) ◄─ ctl ◄─ op-amp ◄─ low-pass(in), low-pass(rep)
  photodiode                                    Qrep (8 units, cascoded) ─ rep
```

## Blocks

| cell | ports | contents |
|---|---|---|
| onepeak_core | vcc gnd in out cas bias_ef pref rep ctl follower fb | Q1, Q2, R_L, Q3 and its tail, R_F, R_BT, the PMOS mirror from pref (bleed into e2, Qrep's feed), Qrep with its cascode and helper follower, the sink with its ctl filter, cas decoupling |
| onepeak_bias | vcc gnd iref cas bias_ef pref iop | degenerated npn13G2 mirror from iref; sinks pref (200 uA) and iop (20 uA), makes cas (2 Vbe + 0.37 V) and bias_ef (replica of one tail unit) |
| onepeak_opamp | vcc gnd inp inn out ibias | two-stage Miller op-amp, sg13_hv, PMOS input pair, 6.1 pF cmim with a nulling rppd |
| onepeak_lowpass | a b gnd | 12 kohm rppd and 0.73 pF cmim, one on in and one on rep |
| onepeak_open, onepeak | vcc gnd in out iref (onepeak_open adds follower fb opamp_out ctl) | the four blocks wired with estimated wire loads; onepeak_open leaves both loops open for the loop testbenches, onepeak closes them |

The photodiode testbench model is in benches/photodiode.spice (cathode at vcc, anode at in).

## Results

Schematic at the typical corner (tt, 2.5 V, 27 C) and the worst of the five corners, from one `signoff run signoff/onepeak.toml` (the run that `make test` makes) on the schematic with estimated wire loads. No layout exists yet, so no figure here is extracted.

| figure | limit | tt | worst (where) |
|---|---|---|---|
| transimpedance at 1 GHz into 50 ohm, .ac | >= 46 dBohm | 49.04 | 48.46 (fast_hot, 2 mA) |
| transimpedance in a transient, 1 GHz, 100 uA | >= 46 dBohm | 49.04 | 48.47 (fast_hot) |
| upper -3 dB frequency | >= 6 GHz | 9.45 | 7.71 (slow_hot, 2 mA) |
| peaking | <= 1.5 dB | 0.72 | 1.04 (fast_hot, 2 mA) |
| lower -3 dB frequency | <= 20 MHz | 0.60 | 0.83 (fast_cold, 2 mA) |
| average input noise, 20 MHz to 6 GHz | <= 25 pA/rtHz (18 stretch) | 13.9 | 16.4 (fast_hot) |
| HD3, 300 uA at 1 GHz over 1 mA | <= -40 dBc | -45.8 | -44.0 (slow_hot) |
| transimpedance change, 0 to 2 mA | <= 1 dB | 0.003 | 0.008 (fast_hot) |
| supply power, no photocurrent | <= 60 mW | 32.1 | tt only |
| largest HBT Vce at 2.625 V, 85 C | <= 1.6 V | 1.37 | 1.40 (fast_cold process) |
| .ac against S-parameters converted to the photodiode | <= 0.3 dB | 0.008 | 0.011 (slow_hot) |
| shunt loop phase margin | >= 45 deg | 88.3 | 85.4 (slow_cold) |
| cancellation loop phase margin | >= 60 deg | 85.2 | 82.8 (fast_hot, 2 mA) |
| start-up settling after a 1 us supply ramp | <= 20 us | 1.23 | 1.57 (slow_cold) |
| transimpedance at 1 GHz, 16 mismatch samples | >= 46 dBohm | 48.87 (least) | tt only |
| model against transistors at 1 GHz | <= 0.5 dB | not built | |
| IM3, 150 uA tones at 2.40 and 2.41 GHz (model) | <= -45 dBc (stretch) | not built | |

The jopt testbench (same run, tt) gives j_opt = 6.42 mA/um2 (0.40 mA per Nx unit of 0.07 x 0.90 um) and j_design = 6.36 mA/um2, 0.9 % below j_opt, with 13.19 pA/rtHz at the minimum. The S-parameter testbench also prints the 50 ohm-source figure Z0*S21/(1-S11), which assumes a source that the photodiode is not.

The project's own rows in the same run, each over 16 fixed-seed mismatch samples, are all met: HD3 at fast_hot is -42.6 dBc at worst, peaking at fast_cold 0.84 dB at worst, and the standing sink current at slow_cold 0.253 mA at least, against 0.2 mA.

## Use

Two commands do everything, from a clone with IHP SG13G2 under $PDK_ROOT, ngspice and signoff on the PATH:

    make          # set-up, then the whole circuit at tt: every whole-circuit testbench and jopt
    make test     # set-up, pytest, signoff run signoff/onepeak.toml, then signoff/pending

The set-up makes a Python virtual environment in build/venv from requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest). .ci/run calls `make test`.

signoff is the project's sign-off tool and must be installed: `signoff run signoff/onepeak.toml` runs every testbench at the five corners of the specification, with fixed-seed mismatch where a row asks for it, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the project's one list of what is not met or not built yet.

## Files

| path | contents |
|---|---|
| circuits/ | one cell a file, and the top level |
| benches/ | ngspice testbenches, one a figure group, plus the block testbenches core, bias and opamp |
| onepeak/ | measurement code run after the testbenches: raw file reader, noise average, coherent harmonics, S-parameter conversion, loop margins, HBT Vce from the cells, j_opt |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest cases for the measurement code; tests/cases holds the small decks they run |

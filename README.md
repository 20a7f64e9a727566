# onepeak

onepeak is the receive front end of an analog RF-over-fiber remote radio chip on IHP SG13G2. It takes the current of a photodiode (150 fF, 20 ohm, 0 to 2 mA DC) and drives a back-terminated, AC-coupled 50 ohm load with about 49 dBohm of transimpedance, flat from below 1 MHz to beyond 6 GHz, from 2.5 V +-5 % over -40 to 85 C.

It is a single-ended, inductor-less shunt-feedback TIA. Q1 (8 unit npn13G2) with a common-base cascode and an rppd load drives an emitter follower, and R_F and the 50 ohm back termination both hang from the follower's output. Q1 is biased at its minimum-noise collector current density j_opt, which the jopt testbench finds by a swept .noise of Q1 in its real input network: a small copy of Q1 (Qrep, the bias device) is fed at j_opt from the bias cell, and a slow cancellation loop (a two-stage Miller op-amp and two RC low-passes) moves a degenerated npn sink at the input until Q1's base voltage equals Qrep's. The sink also takes the DC photocurrent, so Q1 stays at j_opt whatever the supply, temperature and photocurrent.

```
 vcc ────┬────────────────────────┬────────────────────┐
         R_L (rppd)               │                    │
         ├─ c2 ─────────────── Q3 (follower, 4 units)  onepeak_bias ◄── iref (100 uA)
 cas ─── Q2 (cascode)             ├─ follower ═ fb ─ R_BT ─ out ─┤├─ 50 ohm
         │ e2 ◄── bleed (PMOS)    │            │
  in ─── Q1 (8 units) ◄── R_F ────┼────────────┘      pref, cas, bias_ef, iop
  │                          tail (8 npn units, 0.3 V degeneration)
  ├── sink (npn, 110 ohm) ◄─ ctl ◄─ op-amp ◄─ low-pass(in), low-pass(rep)
  photodiode                                    Qrep (2 units, cascoded) ─ rep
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
| transimpedance at 1 GHz into 50 ohm, .ac | >= 46 dBohm | 48.98 | 48.41 (fast_hot, 2 mA) |
| transimpedance in a transient, 1 GHz, 100 uA | >= 46 dBohm | 48.97 | 48.41 (fast_hot) |
| upper -3 dB frequency | >= 6 GHz | 8.61 | 7.00 (slow_hot, 2 mA) |
| peaking | <= 1.5 dB | 0.74 | 1.07 (fast_hot, 2 mA) |
| lower -3 dB frequency | <= 20 MHz | 0.62 | 0.86 (fast_cold, 2 mA) |
| average input noise, 20 MHz to 6 GHz | <= 25 pA/rtHz (18 stretch) | 13.8 | 16.3 (fast_hot) |
| HD3, 300 uA at 1 GHz over 1 mA | <= -40 dBc | -44.8 | -42.9 (slow_hot) |
| transimpedance change, 0 to 2 mA | <= 1 dB | 0.003 | 0.008 (fast_hot) |
| supply power, no photocurrent | <= 60 mW | 26.0 | tt only |
| largest HBT Vce at 2.625 V, 85 C | <= 1.6 V | 1.40 | 1.42 (fast_cold process) |
| .ac against S-parameters converted to the photodiode | <= 0.3 dB | 0.009 | 0.012 (slow_hot) |
| shunt loop phase margin | >= 45 deg | 90.5 | 87.9 (slow_cold) |
| cancellation loop phase margin | >= 60 deg | 85.5 | 82.7 (fast_hot, 2 mA) |
| start-up settling after a 1 us supply ramp | <= 20 us | 1.37 | 2.09 (slow_cold) |
| transimpedance at 1 GHz, 16 mismatch samples | >= 46 dBohm | 48.79 (least) | tt only |
| model against transistors at 1 GHz | <= 0.5 dB | not built | |
| IM3, 150 uA tones at 2.40 and 2.41 GHz (model) | <= -45 dBc (stretch) | not built | |

The jopt testbench (same run, tt) gives j_opt = 6.42 mA/um2 (0.40 mA per Nx unit of 0.07 x 0.90 um) and j_design = 6.33 mA/um2, 1.4 % below j_opt, with 13.19 pA/rtHz at the minimum. The S-parameter testbench also prints the 50 ohm-source figure Z0*S21/(1-S11), which assumes a source that the photodiode is not.

The project's own rows in the same run: HD3 over 16 mismatch samples at fast_hot is -42.5 dBc at worst (met), peaking over 16 samples at fast_cold 0.84 dB (met), and the standing sink current over 16 samples at slow_cold is 0.113 mA at worst against 0.2 mA (missed, listed in signoff/pending).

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

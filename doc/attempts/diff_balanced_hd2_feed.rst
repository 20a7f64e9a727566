diff_balanced_hd2, attempt 3: larger R_L with more Q1 current and more bleed
===========================================================================

R_L 222 ohm as in attempt 1, Qrep's feed from 1.6 to 1.76 mA (so Q1 runs at
3.52 mA, 10 % more) and the bleed from 1.02 to 1.34 mA, so Q2 and R_L still
carry 2.2 mA and I_RL times R_L stays where the servo has room. Drawn in the
layout script and extracted.

At slow_hot the worst of the 120 pairs came to -50.11 dBc and the 94th
percentile to -54.51 dBc (extracted core), against -46.16 and -50.4 in the
.ci/run of commit 883b8ce, and -52.75, -50.64, -55.09 and -52.26 dBc at tt,
slow_cold, fast_cold and fast_hot. HD3 over the samples improved at every
corner (-51.11 dBc at worst, slow_hot). But at slow_cold the fb servo sits at
its rail, so servo_loop_pm gives no value there, and tia_loop_pm fell to
59.5 deg, loop_tracking rose to 1.229 (limit 1.25) and the power at tt to
29.51 mW. Not kept.

What is left: a single rsil R_L of 217 ohm (+3100 ppm/K), whose drop is
smaller at cold, with the feed and bleed of this attempt. On the schematic it
kept the servo where it is at slow_cold (servo_loop_pm 88.7 deg) and the worst
pair at slow_hot came to -52.49 dBc, but it needs a new place for a 61 um
resistor in the drawn core, and the op testbench's post does not yet know
rsil.

Runs: `signoff sim signoff/onepeak.toml hd3 --corner X` at every corner and
the rows that R_L, the bleed and the feed bound, on a working branch of the
core and its layout script.

diff_balanced_hd2, attempt 1: more loop gain from a larger R_L
===============================================================

A channel's HD2 follows Q1's standing current, about I^-2.6 at slow_hot, and
the kit gives every npn13G2 instance its own 10 % area factor, so Q1's
current against Qrep's spreads by about 6 % (1 sigma) and two channels' HD2
phasors differ by that much again. More shunt-loop gain lowers the HD2 of each
channel, and with it their difference.

R_L went from 180 to 222 ohm (rppd w=4.87u at the drawn length), nothing else.
On the schematic at slow_hot the worst of the 120 sample pairs of the hd3
testbench's HD2 came to -52.50 dBc and the 94th percentile to -54.71 dBc,
against -48.48 dBc for the worst pair before, but sample 11 lost its operating point, so
the figure covers 15 samples. At slow_cold the fb servo went to its rail,
because I_RL times R_L rose where the servo had only about 11 mV of range,
and the least standing sink current fell from 0.524 to 0.372 mA (op
testbench, 16 samples). Not kept.

Runs: `signoff sim signoff/onepeak.toml hd3 --corner slow_hot --schematic`
and `python3 -m onepeak.even_order` on its folder, and the op, ac and noise
testbenches at the corners where R_L binds, on a working branch of the core.

diff_psrr_mismatch, attempt 1: a sink replica that takes the op-amp's tail
=========================================================================

With 2 mA on in_p alone, channel p's sink runs at about 0.35 mA a unit
against channel n's 0.1 mA, so its transconductance, and with it the
cancellation loop's crossover, is about 1.19 times channel n's at tt. Below the
crossover each channel's supply gain is set by c2 following vcc, because the
loop pins V(in) and so Q1's current. The two loops hand over at different
frequencies, and before any fix the difference leaked -27.3 dB at 1 MHz at tt
and -25.6 dB at fast_hot (diff_psrr testbench, no mismatch, extracted core;
-42.9 dB at tt with no photocurrent).

The attempt took the gain change out of the op-amp instead of the sink. An
npn13G2 unit with its base on the op-amp's output, which sits one Vbe plus the
sink's emitter drop above ground like the sink's bases, and 150 kohm of rppd
in its emitter was to take 0.6 uA of the 10 uA tail without light and 2.1 uA
with 2 mA (hand estimate), so that the input pair's transconductance falls by
about as much as the sink's rises.

Result: no operating point at tt in the diff_psrr, dc_loop and loop_tracking
testbenches (gmin and source stepping, then the transient fallback, fail;
`signoff sim signoff/onepeak.toml diff_psrr --corner tt --at ipd=0,2e-3` and
the same for dc_loop and loop_tracking). The replica can also take the whole
tail when the output rises towards vcc, which starves the pair and holds the
output high, a second stable state.

A second run raised the emitter rppd to 340 kohm, so that the replica takes at
most about 5 uA of the tail even with the output at vcc. The correction then
falls to about 6 % of the pair's transconductance against the 16 % needed.
The same three testbenches still found no operating point at tt, with the
kit's HBT self-heating reporting a NaN temperature in the first Newton steps.
Neither is kept.

diff_psrr_lit, attempt 3: the replica of attempt 1, capped at half the tail
==========================================================================

The replica's emitter rppd raised to 340 kohm, so that it takes at most about
5 uA of the 10 uA tail even with the output at vcc, which removes the second
stable state of attempt 1. The correction falls to about 6 % of the pair's
transconductance against the 16 % needed.

Result: still no operating point at tt in diff_psrr, dc_loop and
loop_tracking, with the kit's HBT self-heating reporting a NaN temperature in
the first Newton steps (`signoff sim signoff/onepeak.toml diff_psrr --corner
tt`). Not kept.

Best figure so far: the design without either change, -25.6 dB at fast_hot
with 2 mA (diff_psrr testbench, nominal corners, extracted core, runs named in
the design notes, The pseudo-differential version). What is left: a sink whose
transconductance is set by a local loop (an op-amp forcing the emitter
voltage, within the ctl filter), or a fb servo fast enough to hold the output
below the cancellation loop's crossover. Both change the core and its noise.

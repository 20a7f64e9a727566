diff_balanced_hd2, attempt 2: less bleed, so Q2 carries more of Q1's current
===========================================================================

Q2 carries Q1's current less the bleed into e2, so a smaller bleed makes Q2's
current, and Q2's share of the HD2, move less with Q1's mismatch. The bleed
went from 1.02 to 0.82 mA and R_L from 180 to 166 ohm to keep I_RL times R_L.

On the schematic at slow_hot the worst pair came to -47.90 dBc and the 94th
percentile to -50.51 dBc, against -48.48 dBc for the worst pair before: a smaller R_L lowers
the loop gain, which costs more than the steadier Q2 saves. The worst sample's
HD3 rose to -47.27 dBc and the peaking over mismatch to 1.42 dB. Not kept.

Runs as in attempt 1.

diff_psrr_mismatch, attempt 2: the op-amp's bias current falls as its output rises
=================================================================================

The same aim as attempt 1 without an added transistor. A 30 kohm rppd from the
op-amp's bias node (ibias, the PMOS diode that sets the tail and the output
source) to its output draws less current as the output rises with the sink's
current. By hand the tail was to fall from about 21 uA without light to about
17 uA with 2 mA.

Result: the cancellation loop turned into positive feedback at its gain peak
(dc_loop and loop_tracking posts: "loop gain has 180 deg at its peak"), and
the rejection with 2 mA fell to -14.8 dB at tt
(`signoff sim signoff/onepeak.toml diff_psrr --corner tt --at ipd=0,2e-3`,
and dc_loop and loop_tracking at tt). The resistor also moves the output
source's gate with the output, a local loop around the output stage. Not kept.

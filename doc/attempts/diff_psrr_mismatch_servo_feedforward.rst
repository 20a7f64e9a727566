diff_psrr_mismatch, attempt 3: vcc fed forward to the level shift, kept
======================================================================

Instead of making the loops track, the path that they hand over was taken
away. The fb servo's output now reaches the gate of the core's shift NMOS
through 500 kohm of rhigh, and 1 pF of cmim ties that gate to vcc. Above about
300 kHz the gate follows vcc, so the shift sinks the ripple that R_L puts on
c2 and the follower's base holds still. At DC nothing changes. The servo's
loop gains a pole near 300 kHz, which also moves the cancellation loop's
figures a little (dc_loop_pm 78.4 to 82.7 deg at tt, loop_tracking 1.216 to
1.229 at slow_hot, .ci/runs of commits 883b8ce and 4c6b84a).

.. list-table::
   :header-rows: 1

   * - setting
     - 2 mA, tt / slow_cold / fast_hot, dB
     - start-up, slowest, us
     - servo_loop_pm, least, deg
   * - none (before)
     - -27.3 / -29.3 / -25.6
     - 1.71
     - 79.6
   * - integrator capacitor to vcc instead of gnd
     - -37.7 / -31.0 / -37.6
     - 16.3, and no end at fast_cold with 2 mA
     - not run
   * - 500 kohm and 1 pF (kept)
     - -36.0 / -31.0 / -32.7
     - 2.06
     - 70.7
   * - 530 kohm and 3 pF, 218 kohm zero in the integrator
     - -37.8 / -31.0 / -37.4
     - 8.54
     - 81.9

Each line is the diff_psrr testbench without mismatch on the extracted core
and the start-up and servo_loop testbenches at tt, slow_hot and fast_cold
(`signoff sim signoff/onepeak.toml ... --samples 0`), except the first line's
start-up and servo figures, which are from the .ci/run of commit 883b8ce.
With the kept setting
the row without mismatch is met at every corner.

Over 16 mismatch samples at slow_cold with 2 mA the worst sample reads
-17.3 dB and 10 samples miss -30 dB
(`signoff sim signoff/onepeak.toml diff_psrr --corner slow_cold --at ipd=2e-3`).
At slow_cold the shift carries only about 2 uA without mismatch (5.4 mV across
its 2.4 kohm source rppd), and in the samples that miss, one channel's servo
has cut the shift off altogether (its integrator at 0.11 V in sample 4, c2
39 mV apart between the channels in sample 5), so that channel has no
feedforward at all. Lowering the servo's target from 1.13 to 1.10 times V(in)
raised the shift to about 7.6 uA without mismatch, but the worst sample still
read -19.4 dB with 11 outside, and loop_tracking rose to 1.248 at slow_hot,
at its 1.25 limit. Not kept.

What is left: a shift that carries current at slow_cold in every sample, which
means a larger R_L drop or a smaller shift resistor in the drawn core, or a
sink whose transconductance a local loop sets.

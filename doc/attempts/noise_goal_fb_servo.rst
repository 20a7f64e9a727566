noise_goal, attempt 3: a servo that holds V(fb), kept
=====================================================

A slow servo (onepeak_servo) holds V(fb) at a fixed ratio to V(in) through a
level shift between c2 and the follower's bases, so R_F's current no longer
follows the supply, the temperature or the corners. A pull-up from vcc then
carries most of the standing current. Three settings were run, each on the
schematic.

.. list-table::
   :header-rows: 1

   * - setting
     - noise tt / fast_hot, pA/rtHz
     - standing current slow_cold / fast_hot, mA
     - sink_vce, V
     - loop gain ratio, worst
     - run
   * - V(fb) at 1.3 V(in), 5 kohm shift, 830 ohm units, 3.7 kohm pull-up
     - 13.84 / 15.70
     - 0.56 / 1.03
     - 0.427
     - 1.20
     - ngspice on the noise, dc_loop and op testbenches at each corner
   * - 1.2 V(in), 2.5 kohm shift, 916 ohm units, 40 ohm follower collector,
       5.1 pF Miller capacitor
     - 13.11 / 14.70
     - 0.482 (worst sample) / 0.81
     - 0.411
     - 1.22
     - `signoff sim signoff/onepeak.toml ... --schematic` at every corner
   * - 1.13 V(in), 890 ohm units, 2.97 kohm pull-up (kept)
     - 13.30 / 14.97
     - 0.570 (worst sample) / 0.85
     - 0.417
     - 1.22
     - `signoff sim signoff/onepeak.toml ... --schematic` at every corner

The second setting left the servo at its rail at slow_cold, so its loop
could not be measured there. The kept setting meets every row but
noise_goal: the sink's transconductance must not follow its current (row
loop_tracking), which needs a standing current of 0.6 to 0.8 mA at the hot
corners, and its headroom at the slow corner bounds R_E, so the sink makes
about 10 pA/rtHz at fast_hot by itself. The kept design's figures on the
extracted core are in the README.

noise_goal, attempt 2: a level shift that tracks temperature
============================================================

R_F's DC current follows V(fb) - V(in), which rises with the supply and with
temperature. A 20 kohm rppd with 1 pF across it between c2 and the follower's
bases, and a string of two diode-connected npn13G2 units and a 13 kohm rppd
from the follower's bases to gnd, lowered fb by a share of c2 less two Vbe.
The pull-up was 3.9 kohm and the sink units 1.1 kohm (138 ohm for the
eight). Schematic, ngspice on the noise, noise_contributors, dc_loop and op
testbenches with each corner's model sections.

.. list-table::
   :header-rows: 1

   * - corner
     - noise, pA/rtHz
     - standing current, mA
     - crossover 0 / 2 mA, MHz
     - loop gain ratio
   * - tt
     - 11.87
     - 0.46
     - 0.781 / 1.000
     - 1.29
   * - slow_cold
     - 9.56
     - 0.21
     - 0.575 / 0.860
     - 1.50
   * - slow_hot
     - 11.05
     - 0.20
     - 0.499 / 0.859
     - 1.72
   * - fast_cold
     - 11.64
     - 0.69
     - 1.006 / 1.164
     - 1.16
   * - fast_hot
     - 14.01
     - 0.80
     - 1.019 / 1.208
     - 1.19

The sink's least internal Vce at 2 mA, 2.625 V and 85 C was 0.378 V, under
sink_vce's 0.4 V. The string tracks temperature but not the supply or the
resistor corner, so V(fb) - V(in) still ran from -0.12 V at slow_hot to
+0.17 V at fast_hot. The slow corners lost their standing current and with
it the loop's transconductance. HD3 was not run.

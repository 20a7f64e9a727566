model_hd3, attempt 1: Q1's cubic from a triangle sweep
=======================================================

The core testbench's copy of Q1 had its base swept by a triangle, 0 to -20 to
+20 to -20 mV in 600 ps, inside the units' 5 ns thermal time constant, at
reltol 1e-4. The rising and falling legs were averaged to cancel junction
charge currents, and a fifth-order polynomial fitted over +-18 mV gave g1 to
g3 for the Volterra kernels. A(s) was fitted over 0.1 to 10 GHz.

Model HD3 less the hd3 testbench's, 300 uA at 1 GHz over 1 mA
(`signoff sim signoff/onepeak.toml model` at each corner, extracted core):

.. list-table::
   :header-rows: 1

   * - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - +2.18 dB
     - 0.00 dB
     - +3.25 dB
     - -0.92 dB
     - +0.46 dB

The averaged current scattered by 4 uA rms about any polynomial, and g3 moved
from -1.8 to -16 A/V^3 as the fit's order went from 3 to 7, so the three
corners that met the row did so by chance. Not kept.

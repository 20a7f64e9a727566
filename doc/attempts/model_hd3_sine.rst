model_hd3, attempt 3: Q1's cubic from a 1 GHz sine
===================================================

Q1's eight units, alone at the core testbench's V(in) and V(e2), carry a
15 mV sine at 1 GHz on the base, far above the thermal corner near 30 MHz.
The harmonics of the collector current give g1 to g3 as the cubic that fits
Q1 over the swing that the HD3 tone makes at in. This is the model as kept.

Model HD3 less the hd3 testbench's, 300 uA at 1 GHz over 1 mA, extracted core:

.. list-table::
   :header-rows: 1

   * - A(s) fitted over
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 0.1 to 10 GHz (`signoff sim signoff/onepeak.toml model` at each corner)
     - -3.06 dB
     - -4.16 dB
     - -3.72 dB
     - -2.66 dB
     - -2.63 dB
   * - 0.1 to 3 GHz, kept (`make signoff`)
     - -2.41 dB
     - -3.35 dB
     - -2.74 dB
     - -2.27 dB
     - -2.12 dB

HD2 agrees within 0.8 dB. At tt the forward path's own cubic, read from fb's
harmonics with in held by a 1 GHz sine, gives -55.0 dBc against -55.3 dBc
from Q1 alone, the input side adds 0.09 uA of nonlinear current, and a
harmonic balance of the behavioural loop gives 0.8 dB more than the kernels.
Q1's own cubic is nearly cancelled by its emitter and base resistance, so
HD3 comes from the second-order product mixed again in the loop, which a
memoryless cubic at Q1's collector does not hold within 1.5 dB. Best figure:
-2.12 to -3.35 dB.

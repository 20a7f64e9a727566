noise_goal, attempt 1: the plan's 150 ohm sink at 0.28 mA
==========================================================

The plan asked for about 0.5 mA of standing current at fast_hot and a sink
of about 150 ohm. To see what that sink gives before building the circuit
that would hold its current, the lighter core's pull-up was taken out and a
noiseless bench current source at in took 0.9 mA of R_F's current, which
left the sink 0.28 mA at fast_hot. The sink units were 1.2 kohm (150 ohm for
the eight). Schematic, ngspice on the noise and dc_loop testbenches with the
fast_hot model sections; nothing else was run, since the bench source is not
a circuit.

.. list-table::
   :header-rows: 1

   * - figure
     - lighter core
     - attempt 1
   * - noise, fast_hot
     - 16.62 pA/rtHz
     - 11.57 pA/rtHz
   * - cancellation loop crossover at 0, 1 and 2 mA, fast_hot
     - 0.587, 0.636, 0.657 MHz
     - 0.270, 0.419, 0.448 MHz
   * - loop gain with 2 mA over that without
     - 1.12
     - 1.66

The noise meets noise_goal at fast_hot, but at 0.28 mA the sink's 1/gm is as
large as its degeneration, so the loop gain follows the photocurrent (row
loop_tracking, at most 1.25) and the crossover at 0 mA falls to half the
lighter core's, which slows start-up and the recovery from overload. Raising
the standing current until the ratio holds, with the resistor's corner
spread and the sink's headroom at the slow corner, gives about 10 pA/rtHz
for the sink alone and about 13 in all. The design notes (A quieter sink)
hold the analysis.

model_hd3, attempt 2: Q1's cubic from an isothermal DC sweep
=============================================================

Eight copies of Q1 with self-heating off (selft = 0) and their temperature
raised by Q1's own rise at the operating point (dtemp = 4.80 K at tt, read
from a self-heated copy's thermal node) were to be swept in DC about Q1's
bias, which would give the cubic without thermal feedback and without charge
currents.

At the same base and collector voltages as Q1 (0.8345 V and 1.0690 V, tt,
core testbench) the copies carried 3.93 mA against Q1's 3.16 mA, and 3.60 mA
with dtemp = 0. The VBIC model's dtemp and its self-heating do not give the
same current at the same temperature, so the sweep does not describe Q1 and
no model run was made with it. Not kept.

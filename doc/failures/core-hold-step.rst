Input step while no pair samples
================================

What failed
-----------
In the first integ runs the testbench changed the DAC bit and iin 3 ns
before each clock. When clkgen had powered up with the A half second, that
instant fell in the hold sub-phase of an A half, with the input stage and the
DAC still steered to x1. x1 fell from 0.95 V to 0.61 V within 3 ns, the held
A current moved by 4 uA through the drain-gate coupling, and the input stage
and DAC took the rest of the next half to recover.

Cause
-----
Between sub-phases no pair holds x1 at virtual ground. The gga input alone
absorbs only small errors (its outputs are parked), so an 80 uA step charges
x1 at about 0.5 V/ns.

Fix
---
The testbench changes its inputs 1 ns after the rise of ph_c, when either the
coarse pair of the sampling cell absorbs the step or the input goes to the
dump, as the steering of the modulator does. x1 now stays within 3 mV of
0.95 V through the hold sub-phase.

Run
---
benches/integ.spice at tt, schematic, first timing of the stimulus.

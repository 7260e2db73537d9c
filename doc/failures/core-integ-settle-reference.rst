Settling read through the switch edges
======================================

What failed
-----------
The integ testbench reported settle_error_pct as 100 %, a flag for samples
that did not contract. Once the flag was replaced by a measured value, the
figure was 2.9 % at tt.

Cause
-----
The last of the three samples sat on the 90 % fall of the fine gate. The
gate switches and the start of parking had already moved the stored current
there by about 1 uA, so the samples did not follow the approach of the pair
at all. The steps themselves also changed iin inside a sampling sub-phase
instead of arriving through the steering.

Fix
---
The samples now end 0.5 ns before the fall, 1 ns apart. A contracting set is
extrapolated to its limit, and a set that shrinks by less than a tenth a
nanosecond reports its movement over the 2 ns, a lower bound. The 40 uA
steps are now DAC bit changes made at the start of a B half, with iin held
at zero, so each step arrives on x1 at the start of an A half. The figure is
0.21 % at tt and 0.74 % at ss, -20 C. The worst steps keep drifting by
about 0.04 uA/ns through the fine sub-phase after a coarse sub-phase that
ends 12 % short near -1.25 FS, where the loop crossover is lowest.

Run
---
benches/integ.spice at tt and ss_cold, schematic.

Integrator gain error grew after the clkgen redraw
==================================================

What failed
-----------

integ at tt read a gain error of 1.76 % on the repaired core and bias, before
the redrawn clkgen and the drawn core's schematic changes were merged. On the
merged design the same bench reads 4.20 % at tt and 3.17 to 4.27 % at the
other corners except sf_cold (1.66 %), against the limit of 3 %. The settling
error improved at the same time (0.029 % at tt).

Cause
-----

Not traced yet. Two changes came together: clkgen now drives the switch gates
through its own gates and Schmitt triggers, which moves the switch edges and
so the charge that each gate switch leaves on the storage gates, and the
estimated wire loads inside si_core were removed for LVS. The held-current
change over a 20 mV supply step also moved, from 0.76 to 1.78 uA at tt, which
points at the switch edges rather than the storage capacitors.

Fix
---

None yet. The next step is integ at tt with each change alone, then matching
the switch edge rates at the gate switches to the kit-cell clkgen or adding
dummy compensation for the new edge.

Run
---

``signoff sim signoff/bundledelta.toml integ`` at each of the five corners
(schematic, 2026-12-21), against the same bench at tt on the core and bias
branch before the merge.

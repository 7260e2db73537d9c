Integrator bench: shorter warm-up moves the step levels
=======================================================

What failed
-----------
The integ testbench spends 23 clocks in a first-order comparator loop before
its own inputs start. Cutting that warm-up to save run time moved the
figures at tt by more than a tenth of their limits. With 10 clocks the loop
was in the other phase of its two-clock cycle at the start, so the settling
steps ran 31 uA lower (down to -82.6 uA), gain_error_pct read 0.52 % against
1.14 % and settle_error_pct 0.294 % against 0.208 %. With 11 clocks the
phase was kept, but y1 still started 10.6 uA higher and settle_error_pct
read 0.172 %.

Cause
-----
With zero input the loop holds y1 between s and s - 40 uA, and s drifts by
about 0.4 uA a clock with the offset of integ1. The level of every step,
and with it the gain and the settling of the worst step near -1.25 FS,
follows s, so any warm-up length reads a different set of levels.

Fix
---
The warm-up stays at 23 clocks. The run time is saved by the maximum time
step instead (0.1 ns in full rate, against 0.05 ns), which moved
gain_error_pct by 0.010 %, settle_error_pct by 0.0012 % and fine_end_ns by
0.002 ns. A step of 0.2 ns went too far: the residuals of the steps
scattered and settle_error_pct read 0.296 %. In low power 0.4 ns matches
0.2 ns within 0.0006 %, while 0.8 ns halved settle_error_lp_pct (0.225 %
against 0.474 %).

Run
---
integ at tt, schematic, full rate alone with 23, 10 and 11 warm-up clocks
and maximum steps of 0.05, 0.1 and 0.2 ns, and low power alone with 11
warm-up clocks and 0.2, 0.4 and 0.8 ns.

Integrator bench: warm-up bound by the summing node
===================================================

What failed
-----------
To save run time the full-rate warm-up of the integ testbench was cut from
23 to 11 and to 9 clocks (odd counts, to keep the phase of the warm-up
loop), with the source retimed by selb. At tt the gain error read 28.2 %
and 7.1 %, and settle_error_pct 0.323 % and 0.459 %, against 1.42 % and
0.030 % with 23 clocks. The 40 uA steps measured 37 to 41 uA.

Cause
-----
The summing node is far from its level for most of the warm-up. At tt x1
sits at 1.75 V in clock 3 while y1 comes down from its power-up value,
falls to 0.36 V by clock 9 and then recovers with a time constant of about
300 ns, reaching 0.896 V at clock 23. The held currents and the DAC steps
follow x1 while it recovers, so no figure can be read before then.

Fix
---
None in the testbench. The warm-up stays at 23 clocks (FR) and 7 (LP). The
run time was cut by one clock at the end instead: the supply step moves
from the 13th to the 12th clock after the warm-up, which is still after
the last settling step.

Run
---
Full-rate copies of the integ deck at tt, schematic, with 9 and 11 warm-up
clocks and 11 measured clocks, run by ngspice in a scratch folder; x1 read
from the 23-clock run.

Offset bench: warm-up length moves the offset
=============================================

What failed
-----------
Shortening the offset testbench's warm-up before the DAC pattern starts was
meant to cut its run time. With mismatch on and the first draw at ss_cold,
offset_ua read 0.245 uA after 4 clocks of warm-up, 1.320 uA after the
committed 6 clocks and 1.084 uA after 8 clocks, while the run time fell by
only 10 % from 6 to 4 clocks (94 s to 85 s).

Cause
-----
The drift of y1 over the zero-mean pattern still depends on where y1 and the
bias sit when the pattern starts, so the reading has not converged at 6
clocks. Most of the run time is spent near the clock edges of the 12 clocks
of the pattern, not in the warm-up.

Fix
---
None yet. The warm-up stays at 6 clocks, and the dependence on the start is
left open: the figure moved by 0.24 uA between 6 and 8 clocks, under a tenth
of the 3 uA limit.

Run
---
offset at ss_cold, schematic, mismatch switched on in the deck with the
first seed, warm-up of 4, 6 and 8 clocks.

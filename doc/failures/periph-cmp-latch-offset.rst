Comparator offset above the 0.2 µA test step
============================================

What failed
-----------
In the blocks bench at tt the full-rate comparator decided 1 for -0.2 µA
drawn, and after a first fix decided 0 for +0.2 µA.

Cause
-----
The folded input current is injected into latch node a only. With nothing on
b, the copies' output capacitance and Vds loaded one side, and the latch
carried a systematic offset. Idle twins of the copies on b, biased from a
quarter-size replica, removed most of it. What is left is an offset of about
+0.5 µA at the input (the decision changes between +0.4 µA and +0.6 µA), which
comes from the idle current of the main pair differing from four times the
replica's.

Fix
---
The twins stay. The offset is far inside the 5 µA allowed in full rate, so the
bench now checks the sign of decisions at ±2 µA and full scale, and reads the
regeneration time at ±0.2 µA on the latch nodes rather than on bit.

Run
---
The blocks bench at tt (signoff sim), and a copy of its deck that stepped the
input from -1 µA to +1 µA over nine strobes.

Comparator supply current above its share
=========================================

What failed
-----------
The comparator drew about 33 µA in full rate and 8.9 µA in low power,
against 30 µA and 8 µA.

Cause
-----
Besides the 10 µA common-gate pair and its 1:4 copies, the replica chain ran
two 2.5 µA branches and the latch loads took 5 µA each.

Fix
---
The replica chain runs at 1.25 µA (devices at an eighth of the pair). The
latch loads and the cross pair are at half width, so the latch runs at half
the current with the same node voltages, and its current offset falls with
its gm. The comparator now draws 26.4 µA in full rate and 7.8 µA in low
power, strobe included, and resolves 0.2 µA in 3.45 ns (full rate) and
11.3 ns (low power).

Run
---
The blocks bench at tt, with the supply read over one clock at 0.2 µA.

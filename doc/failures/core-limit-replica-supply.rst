Output limit replica at 1.71 V
==============================

What failed
-----------
With MSR taken off its diode connection through a 45 kOhm resistor, so that
its drain sits near that of MSER at the limit, the full-rate loop at
fs_cold with +2 FS held still started at -15 dB, and x rose to 1.13 V.

Cause
-----
MSER and MSR were standard-threshold devices. At ss and fs, -20 C, MSR
needs 0.92 V of gate-source voltage at 5 uA/um, so vgh reached 1.60 V and
left MPR 0.11 V of source-drain voltage at 1.71 V. MPR fed MSR 6.7 uA
instead of 10 uA, vgh came out low and the limit acted below 2 FS. A
resistor also drops four times less in low power, where the replica
current is a quarter.

Fix
---
MSER and MSR are lvt devices (vgh 1.50 V at fs_cold), and the drain of MSR
sits one lvt PMOS diode (MSF) below vgh, about 0.2 to 0.35 V above hn in
both modes. With +2 FS held at fs_cold gn now stops 27 mV under hn and the
loop keeps its margin.

Run
---
benches/loop.spice at fs_cold and operating-point copies of it at held
+-2 FS, schematic.

Phase margin at +2 FS held
==========================

What failed
-----------
The first sizing gave 77 deg of margin at 85 MHz with the pair at zero
current, but 48 deg at 235 MHz with +2 FS (80 uA) held on A coarse.

Cause
-----
The class AB pair's transconductance rises from 0.47 mS at the quiescent
point to 1.2 mS when the N memory carries 83 uA, so the crossover moves up by
2.7 times. The pole at x (common-gate transconductance of 0.35 mS over about
110 fF) and the gate switches' on-resistance against the gate capacitance
then cost most of the margin.

Fix
---
The N gate switches went from 1.5 um to 4 um and the P switches from 3 um to
8 um, the common-gate bias from 30 uA to 40 uA, and the fixed gate capacitors
were raised to bring the quiescent crossover to about 70 MHz. The loop
testbench now reads 60.5 deg at +2 FS (186 MHz) and 81.9 deg at zero
(69 MHz) in full rate. The margin at +2 FS is still below the 65 deg design
target, and the crossover at zero below 75 MHz; both move together with the
gate capacitance, so the next step is a higher x pole rather than more
capacitance.

Run
---
benches/loop.spice at tt, schematic, held 0 and +-2 FS.

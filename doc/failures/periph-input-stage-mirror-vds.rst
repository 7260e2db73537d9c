Input stage gain lost in the fold mirrors
=========================================

What failed
-----------
The current that the input stage delivered to x1 was 35.5 µA for +40 µA at
iin and -35.7 µA for -40 µA, an 11 % gain error. Longer mirrors (N at
L = 4 µm, P at L = 2 µm) still left 4.5 % at full scale and 3 % at 10 µA.

Cause
-----
Each fold is a diode and a cascoded copy. The diode sits at its own Vgs, which
moves from 0.4 V to 0.6 V with the signal, while the copy's drain is held by
its cascode at about 0.3 V. The Vds difference of up to 0.3 V costs about 2 %
in each of the two mirrors of a path, even at L = 4 µm.

Fix
---
Every diode got an input cascode with the same gate (ri) as its copy's
cascode, so the diode and the copy see one Vds (a wide-swing cascode mirror).
The common-gate drains keep their old voltage, so no headroom is lost. The
transfer is now 39.7 µA and -39.8 µA at ±40 µA, with 16 nA at zero input.

Run
---
A DC sweep of iin from -40 µA to 40 µA on bias and input_stage in ngspice at
tt, outside signoff; the blocks bench at tt confirms the final figures.

Core gain error from the moving summing node
============================================

What failed
-----------
The integrator core alone showed a gain error of about 2.5 % against the
current actually delivered to x1 (ob1 copy readings in the integ testbench).

Cause
-----
The gga is one common-gate stage, so x moves with gn by the inverse of the
intrinsic gain of the common-gate device (L = 0.35 um). In the loop
testbench at tt, full rate, x rose from 0.913 V to 0.946 V while the pair
current went from -35 uA to +90 uA. The 1:4 copies sit at their own fixed
drain voltage, so the copy drifts against the memory by the drain
conductance of the pair times that change. With the copy drain fixed at
0.88, 0.90, 0.92 or 0.94 V the slope of the copy against the pair current
was 0.984 in every case, and each 20 mV of copy drain voltage moved the
copy by 0.27 uA (1.07 uA referred to the pair). The held cell sees the same
change of x between its own sampling and the other cell's, which is a
conductance-ratio error in the integrator itself.

Fix
---
Not fixed yet. The error scales with the movement of x, so the common-gate
device needs a cascode (or a longer channel) to raise the gga gain by about
ten. A cascode needs a gate bias that follows vbcg, because x itself
follows vbcg over the corners.

Run
---
Scratch DC sweep of the loop testbench with the copy drain held at four
voltages, tt, full rate, schematic.

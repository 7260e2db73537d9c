DAC imbalance spread above its share
====================================

What failed
-----------
At ss, 1.71 V, -20 °C the P-to-N imbalance of the full-rate DAC spread with
a sigma of 0.44 µA over 12 mismatch seeds (0.70 µA worst), against a sigma of
0.3 µA.

Cause
-----
The DAC sums four units on each side, but the reference units in bias (the
P unit, its copy and the N diode) are single devices, so each adds the whole
unit mismatch. Units of 48 µm² (P) and 20 µm² (N) were too small for that.

Fix
---
Every unit, in dac and in the bias reference, is 2.25 times larger at the
same W/L (P: W = 18 µm, L = 6 µm, N: W = 7.5 µm, L = 6 µm). The sigma is
now 0.30 µA and the worst of 12 seeds 0.48 µA. Full scale at tt is
-39.61 µA and 39.60 µA.

Run
---
An operating-point deck of bias and dac alone at ss, 1.71 V, -20 °C with
seeds 1 to 12, bit at 1 and then 0, out and dump held at 0.9 V, outside
signoff.

Input stage out of headroom at ss, 1.71 V, -20 °C
=================================================

What failed
-----------
At ss, 1.71 V, -20 °C the input stage delivers 26.4 µA to x1 for +40 µA at
iin and 30.8 µA for -40 µA. The first cut delivered 34.9 µA for +40 µA at
the same corner.

Cause
-----
vbcg rises to 0.556 V and the PMOS Vsg at 0.09 µA/µm rises with it, so ri,
iin, the dump and the comparator input sit at 1.03 V instead of 0.9 V. The
NMOS replica then needs vgi = 1.67 V, which leaves the replica source 40 mV
of Vsd. The PMOS cascodes take their gate from ri, so the PMOS mirror diode
M9 keeps 0.2 V of Vsd and cannot carry 45 µA.

Fix
---
None yet. The PMOS cascodes need a gate of their own below ri, and vbcg
needs to track the PMOS threshold so that the common-gate sources stay near
0.9 V at every corner. The second change moves every summing node, so it is
shared with the integrators.

Run
---
A DC sweep of iin from -40 µA to 40 µA on bias and input_stage at ss,
1.71 V, -20 °C, outside signoff, and the blocks bench at ss_cold with two
mismatch samples on the first cut.

Cascode headroom resistors a third of their value
=================================================

What failed
-----------
The IR drop that sets the drain voltage of the bias mirrors was 64 mV
instead of 200 mV at 10 µA, and the master mirror of bias had 0.23 V of Vds
in full rate and 0.11 V in low power.

Cause
-----
The resistors were sized from the sheet value in the res_high_po_0p35 model
card. In ngspice the device measures about 0.9 kΩ plus 1.0 kΩ per micron of
length (6.8 kΩ at 5.9 µm, 20.9 kΩ at 20 µm), about a third of that estimate.

Fix
---
R1, R2 and R3 of bias are 19 µm long (about 20 kΩ). The master mirror now
has 0.36 V of Vds in full rate.

Run
---
A resistor alone and the bias operating point in ngspice at tt, outside
signoff.

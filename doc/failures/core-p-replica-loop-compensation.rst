P replica loop compensation
===========================

What failed
-----------
The P replica loop tried in the gga for the low-power margin at ff_hot (MRP
at the x level through MCP, the mirror MME and MMA against one ibg finger
MRF, MDR driving vrp) had at first 25 deg of phase margin in full rate at
ff_hot, with a crossover at 7.9 MHz. It was compensated by 0.2 pF (MIM
10 x 10 um) from rph to vrp through a 57 kOhm poly resistor, and MDR was
2 um wide.

Cause
-----
vrp carries CRP (about 1 pF) and is a high-impedance node, so the pole that
the Miller capacitor splits off sits near 4 MHz in full rate at ff_hot,
where MDR works in triode with 0.16 V of source-drain voltage and has little
transconductance. A wider MDR (8 um) moved the crossover up to 10.6 MHz
and gained 3 deg only. In low power the same network gave 48 deg at tt, because the
zero of the 57 kOhm resistor lay above the crossover there.

Fix
---
CCP became 0.8 pF (MIM 20 x 20 um) and RZP 0.57 MOhm (res_high_po_0p35,
L = 100 um), which puts the zero near 0.35 MHz, below the crossover in both
modes, with MDR at 8 um. The replica loop, read with a voltage probe at the
gate of MRP in copies of benches/loop.spice, then had 80 to 102 deg at
crossovers of 11 to 27 MHz in full rate and 78 to 88 deg at 0.5 to 1.6 MHz
in low power over the five corners. The loop is part of the gga (see the
note on the low-power loop margin at ff_hot, attempt 4).

Run
---
Copies of benches/loop.spice at the five corners (schematic) with the
return ratio of the replica loop taken at the gate of MRP, held 2 FS.

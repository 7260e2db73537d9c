Well rings of the gga too close together
========================================

What failed
-----------
Magic's full rules found the N-well of the vdd group 1.2 um from the N-well
that carries the x body of MCG (nwell.2a asks for 1.27 um).

Cause
-----
Each well group is ringed by its own tap ring and its N-well overhangs the
ring by 0.4 um. The 3.0 um left between the rings of two groups was enough
for an N-well beside a P-tap ring in si_core, not for two N-wells on
different nets.

Fix
---
Groups are 3.6 um apart.

Run
---
Magic DRC, drc(full) style, of the gga layout written by make layout.

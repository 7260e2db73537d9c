Off-grid segments of the snaked resistor
========================================

What failed
-----------
Magic's full rules reported a 0.005 um sliver of high-resistance poly under
0.35 um wide (poly.1a) in RVB.

Cause
-----
Each of the three segments of RVB was (100 + 2 x 1.95) / 3 = 34.633 um long,
which is not on the 0.005 um grid, and the generator rounded the segment ends
differently at the bends.

Fix
---
Segment lengths are rounded to 0.01 um before the generator is called. The
extracted length of each resistor stays within 0.01 um of its schematic L.

Run
---
Magic DRC, drc(full) style, of the gga layout written by make layout.

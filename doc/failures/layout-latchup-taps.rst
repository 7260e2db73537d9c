P diffusion too far from an N tap in si_core
============================================

What failed
-----------
Magic's full rules reported ten places in the P memory row more than 15 um
from an N tap (LU.3), and one P tap 0.1 um from the N-well (diff/tap.11).

Cause
-----
The first floorplan ringed each well group once, and the P group holds two
rows of devices with their wiring channels, about 35 um in height. The N and
P rings of neighbouring groups were also only 0.5 um apart.

Fix
---
A tap strip (diffusion and li, no metal, so the wiring crosses it freely)
runs between the rows of every group and joins the ring at both sides, and
the groups are set further apart.

Run
---
Magic DRC, drc(full) style, of the first si_core layout.

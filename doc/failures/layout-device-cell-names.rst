Device cells of si_core overwriting those of gga
================================================

What failed
-----------
With the memory rows redrawn at four fingers, the si_core configuration
failed DRC and LVS on the gga, whose script had not changed: licon, mcon
and metal1 spacing errors in the gga's device rows, and nets of the gga
left unmatched.

Cause
-----
Magic names each generated device cell by a 30-bit hash of its parameters
and checks the name only against the cells in memory. The new si_core
devices (N fingers of 6 um at nf 2 and nf 1) got the names of two
gga devices of other sizes (2 um fingers at nf 1 and nf 2). Both scripts
write their device cells into build/layout, so the cell written last was
read by both layouts.

Fix
---
The si_core script renames every device cell it generates after the cell
(si_core_ followed by the generated name) before writing them, so its cells
never share a file with the gga's.

Run
---
signoff run of the si_core configuration after make layout, DRC and LVS.

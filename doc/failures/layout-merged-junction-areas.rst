Junction areas of Magic's merged extraction
===========================================

What failed
-----------
Magic's own merge of parallel fingers (``ext2spice merge conservative``
with ``ext2spice hierarchy off``) gives one device with M= for each group
of fingers, but the junction areas it writes on those devices follow no
single rule. Some merged devices carry the whole node's area (the drain of
the N memory MNbc on x: ad = 13.92 um2 with M = 12, while the other
devices on x carry 0), others carry the area of one finger (MCG in the gga:
ad = 0.725 um2 with M = 7). ngspice multiplies every area by M again.

The table compares the junction area that ngspice sums on a few nets (area
times M over every device on the net, um2) with the per-finger extraction
of the same layout.

=======  ==========  ============  ================
Net      per finger  Magic merge   Magic merge / M
=======  ==========  ============  ================
x, core  20.88       255.78        21.32
x, gga   8.12        12.47         2.03
gn, gga  4.35        3.77          1.16
m, gga   6.96        6.24          1.02
=======  ==========  ============  ================

Dividing the areas by M mends the nets where a node's total sits on one
merged device (x in the core) and breaks those where it does not (x, gn
and m in the gga, by up to a factor of 6).

Cause
-----
Not traced inside Magic. The mixed areas appear where ext2spice flattens
the generated device subcells at netlist time. With the cell flattened in
Magic before extraction, every finger carries its own share of each
diffusion, and the sums equal the per-finger extraction.

Fix
---
layout/extract.tcl flattens the cell before it extracts, so every finger
has its own share of each diffusion, and writes every finger as a device.
scripts/merge_fingers.tcl then merges the fingers that share model, gate,
body, size and the two nets of drain and source (in either order), with the
mean area and perimeter of the fingers and ``m`` and ``mult`` equal to their
count. The junction area on every net then equals the per-finger
extraction exactly, in both cells, and the kit's mismatch term sees the
whole device through ``mult``. tests/merge_fingers.test holds the step to a
known netlist.

Run
---
Magic extractions of si_core and gga in the three forms (per finger,
Magic's merge, flattened and merged by the script), each summed per net by
a short Tcl script that was not kept; ``signoff extract`` for the per-finger
netlists.

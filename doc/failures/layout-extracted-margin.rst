Loop margin of the modulator loop with the extracted core
=========================================================

What failed
-----------
The loop bench of the modulator configuration at tt gives 53.1 deg of full
rate phase margin with +2 FS held (crossover 133 MHz) on the extracted
si_core and gga, against 58.4 deg (184 MHz) on the schematic. The low power
margin falls from 75.1 to 66.9 deg. The drawn core's own row (core_loop)
still passes, with 56.7 deg at tt as its worst corner.

Cause
-----
The extraction puts 98 fF of wiring on x inside si_core, mostly coupling
to vss and vdd between the drain and source stripes and stubs of the memory
rows and along the x tracks, and 53 fF more inside the gga, where the
schematic carried 10 fF of estimated wiring for x. gn and gp carry 106 and
120 fF across the two cells, most of it in the gga around the level-shift
MIM and in the long switch-row tracks of si_core.

Fix
---
x is now taken out at the middle of the P memory row and drops straight to
the N memory row, so its tracks end at the outer drains and cross no spine.
In every channel x, gn and gp lie nearest the devices, with 1.2 um more
space to their neighbours, so their stubs are short and other stubs only
cross them. The switch rows start with the gn and gp switches, and the gn
and gp spines sit next to the rows. In the gga, x, gn and gp have the
spines next to the rows, and CLS comes first in its MIM row.

The wiring on x falls from 151 to 88 fF (50 fF in si_core, 38 fF in the
gga), on gn from 106 to 67 fF and on gp from 121 to 78 fF. About 25 fF of
what remains on x in si_core is the metal1 of the drain stripes beside the
source stripes inside the generated devices. 26 fF of gn to gp is the CLS
cell's own fringe, in parallel with CLS. core_loop gives 59.66 deg at tt,
its worst corner, against 56.72 deg before.

The loop bench of the modulator configuration gives the following margins
(deg) with the redrawn core.

=======  ===============  ===============  ===============  ===============
Corner   pm_fr schematic  pm_fr extracted  pm_lp schematic  pm_lp extracted
=======  ===============  ===============  ===============  ===============
tt       58.37            55.74            75.06            69.64
ss_cold  58.74            59.33            79.70            74.35
ff_hot   56.07            52.19            not measured     not measured
sf_cold  65.14            64.41            78.36            75.52
fs_cold  58.87            60.21            75.80            69.77
=======  ===============  ===============  ===============  ===============

ff_hot still misses the 55 deg limit with the extracted core. The
modulator benches stayed on the schematic core until the merged extraction
(failure note on the junction areas of Magic's merged extraction) put the
drawn core into every bench; the miss now stands in signoff/pending with
the figure of that extraction (54.11 deg at ff_hot). The remaining loss is
on x.
With every wiring capacitor on x taken out of the extracted netlists, the
loop bench at tt gives 59.66 deg, while taking out the wiring on the
storage gates or on gn and gp lowers the margin (53.45 and 54.99 deg).
About 51 fF of the 88 fF left on x is inside the devices and wells: the
drain stripes of the memory rows (about 25 fF), the nwell of MCG, which is
tied to x (about 19 fF), and the stripes of MCG itself (about 7 fF).

Run
---
signoff sim of the loop bench at each corner, extracted core (capacitance
only) against the schematic. The sensitivity runs used copies of the
extracted netlists with the named capacitors removed. signoff run of the
si_core configuration for core_loop.

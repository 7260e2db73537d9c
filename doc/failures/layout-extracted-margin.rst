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
Not yet fixed. Shorter x tracks (x taken out at the middle of each memory
row), MIMs over the devices to shorten the spines, and gn and gp tracks kept
to the switch rows are the next steps.

Run
---
signoff sim of the loop bench at tt, extracted core (capacitance only)
against the schematic.

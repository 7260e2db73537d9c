Memory rows at four fingers
===========================

What failed
-----------
The memories of si_core were redrawn at four fingers (N 6 um, P 3 um, two
to a unit, mirrored about the copies in the middle of the row) and the
output copies at one such finger, in the schematic and the layout. The
extracted si_core falls from 204 to 104 devices and its wiring on x from
50.3 to 33.3 fF (gn 8.7 fF, gp 30.1 to 30.7 fF). The si_core configuration
passes, with core_loop at 60.69 deg at fs_cold, its worst corner (59.66 deg
at tt before). The integ bench on the schematic, however, misses its settle
error row at ff_hot.

The integ and loop benches of the modulator configuration give the
following figures.

==================  ======  ======  ======  ======  ===========
Figure              tt      tt      ff_hot  ff_hot  tt
                    before  after   before  after   extracted
==================  ======  ======  ======  ======  ===========
pm_fr_deg           58.17   60.42   58.41   56.79   59.11
pm_lp_deg           75.00   77.27   none    71.87   73.52
gain_error_pct      1.46    1.04    3.99    3.46    0.65
settle_error_pct    0.029   0.076   0.065   0.255   0.027
fine_end_ns         25.03   25.03   24.98   24.98   25.12
==================  ======  ======  ======  ======  ===========

The loop bench with the extracted four-finger core gives 55.76 deg (pm_fr)
and 67.0 deg (pm_lp) at ff_hot. The planted x strap fault of the si_core
configuration no longer fails its row on that core (56.18 deg at tt, 56.28
deg at fs_cold), and its straps need 10 um of width instead of 4 um to do so
(53.96 deg at tt).

Cause
-----
The residue left at the end of a step grows steeply with the held state
at ff_hot when the state is large and negative. The wider fingers put the
memories and copies in other model bins, which moves the integrator's
offset, so the testbench's state wanders further. At ff_hot the step that
ends at -75.7 uA leaves 0.10 uA (before, the most negative step ended at
-55 uA and left 0.026 uA). Keeping the P fingers in their old bin (nf 8,
1.5 um, copies at two fingers) still gives 0.219 % (step to -73.7 uA),
and the N memories at their old twelve fingers with the P memories at four
give 0.109 % (step to -58.3 uA), so both halves move the state and neither
alone restores the figure.

Fix
---
None yet. The schematic and layout stay at twelve fingers (memories) and
three (copies). The layout script and schematic of the four-finger try are
kept out of the design until the settling at large negative states at
ff_hot is understood, because that weakness is the circuit's own and only
the testbench's state decides whether it shows.

Run
---
signoff sim of integ and loop at tt and ff_hot, schematic. The before
columns are the twelve-finger core: loop at ff_hot was rerun, the other
figures are those of the last signoff run of the modulator configuration. The extracted column used a scratch copy of the
modulator configuration with layout keys for si_core and gga. The two bin
variants are integ at ff_hot on the schematic. signoff run of the si_core
configuration for the device count, wiring and core_loop.

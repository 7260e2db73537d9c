Storage gate shields moved apart
================================

What failed
-----------
With the storage gates shielded, an empty spine slot was put between each
gate spine and its shields, and 0.4 um more space between each gate track
and its rail tracks, to take load off the gates. The total on each gate
fell by only 3 to 12 fF, and the coupling between gates of different pairs
rose from 2.7 to 5.4 fF (pbc to pbf).

Cause
-----
Most of each gate's load is the fringe of its own MIM cells, which the
spacing does not touch, while a farther shield screens the next gate less.

Fix
---
The shields stay at the spine and track pitch, next to the gates they
guard.

Run
---
Magic extraction of si_core (capacitance only), wiring figures of the two
variants.

Storage gates coupled to each other in the extracted core
=========================================================

What failed
-----------
The integ bench at tt, full rate, with the extracted si_core and gga gives
6.07 % gain error, 0.145 % settle error and 3.48 uA of held-current change
on the supply step, against 1.76 %, 0.052 % and 0.76 uA on the schematic.
The low power half did not finish inside the bench's 30 minutes.

Cause
-----
The gate nets of the four pairs run as neighbouring metal3 spines over the
full height of the core and as neighbouring tracks in the MIM channels. The
extraction gives 11 to 21 fF between gates of different pairs (nbc to nbf
18 fF, pbc to pbf 21 fF, naf to nbc 11 fF) and 8 to 13 fF from each P gate
to vss, on storage capacitors of 200 to 340 fF. A pair that samples moves
the held gate of its neighbour, and the P gates follow the far rail.

Fix
---
Every storage gate spine now has a shield spine of its own source rail on
each side (vss for the N gates, vdd for the P gates), tied to each rail
track it crosses. In the channels, each gate track has a rail track on
each side. The largest coupling between gates of different pairs falls
from 21 fF to 2.7 fF (pac to paf), and nbc to nbf from 18 fF to 1.8 fF.
The total on each gate stays near 100 to 125 fF, because the coupling
moved to the gate's own rail, and most of the rest is the fringe of the
MIM cells themselves (about 29 fF from nac to lpnac in LNac).

The shields did not bring the integrator back to the schematic. The integ
bench at tt, full rate, extracted core, gives the following figures with
the redrawn core.

================  =========  =============  =======
Figure            Schematic  Before redraw  Redrawn
================  =========  =============  =======
gain_error_pct    1.76       6.07           7.90
settle_error_pct  0.052      0.145          0.084
hold_supply_ua    0.76       3.48           3.16
================  =========  =============  =======

The settling error is back inside its 0.1 % limit, but the gain error grew
and stays far above its 3 % limit. Its cause is not found yet: the
coupling between gates is gone, so the gain error must come from another
part of the extracted wiring.

Run
---
signoff sim of the integ bench at tt, extracted core (capacitance only),
against the schematic run. All extracted figures are of the full-rate half,
read from its waveform: before the redraw after the time-out, and for the
redrawn core by the bench's own post script while the low power half was
still running. Wiring figures from signoff extract of si_core.

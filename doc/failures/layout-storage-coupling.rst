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

Run
---
signoff sim of the integ bench at tt, extracted core (capacitance only),
full-rate figures read from its waveform after the time-out, against the
schematic run. Wiring figures from signoff extract of si_core.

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
Not yet fixed. Each storage spine and MIM track needs its own rail beside
it (vss between the N gates, vdd between the P gates), and the spines should
end at the rows they serve.

Run
---
signoff sim of the integ bench at tt, extracted core (capacitance only),
full-rate figures read from its waveform after the time-out, against the
schematic run.

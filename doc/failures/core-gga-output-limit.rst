Pair current without a limit in overload
========================================

What failed
-----------
Out of the 1 us supply ramp the modulator held 12 to 18 FS in both
integrators at tt in full rate and needed about 26 clocks to bring them
within 2 FS. In a loop testbench driven past full scale, gn of the gga rose
until the pair drew 220 uA (5.5 FS) and kept rising with the input.

Cause
-----
Nothing limited gn from above except the common-gate device running out of
drain voltage near x. The N memory is sized for Iq + 2 FS at ss, -20 C, so at
tt it carries several hundred uA at that gate voltage. A state held that far
out is carried into every later half by the open-loop integrator.

Fix
---
An NMOS (MSER) is placed in series between the common-gate drain and gn.
Its gate vgh comes from a replica stack, MSR over MHN, fed with 10 uA from
ibg. MHN is one 2 um finger of the N memory at 5 uA/um and MSR runs at the
current density of MSER at the 40 uA gn sink. When gn reaches the level of
MHN, MSER saturates and no further charge reaches gn, so x takes the excess
and rises instead. The limit follows bias, mode, process and temperature
through the replica. A narrower replica (0.5 um) was tried first and spread
from 70 to 140 uA over the corners, because of its narrow-width shift.

No limit was added below. A series PMOS in the level-shift path was tried
and did not cut off within a sampling sub-phase. Downwards gn is bounded by
vss, which leaves the P memory near 3 FS at tt through the level shift.

With the limit, at tt, the pair stops near 3 FS in full rate and 2.8 FS in
low power (sampled over 12 ns in the loop testbench with parking). The
phase margin did not move (60.5 and 60.7 deg in full rate, before and after,
with the same input stage).

Run
---
Scratch copies of benches/loop.spice with a ramped and a stepped input
(tt, ss, -20 C and ff, 85 C, both modes), and a scratch copy of
benches/mod_fr.spice cut to the 1 us ramp and 40 clocks at tt: before the
limit 17.9 FS at the end of the ramp and within 2 FS from clock 26, after it
3.3 FS and within 2 FS from clock 13. The same cut of benches/mod_lp.spice
with the limit is within 2 FS from clock 2.

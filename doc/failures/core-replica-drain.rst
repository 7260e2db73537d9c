Replica drain voltage in the gga
================================

What failed
-----------
With the memory gates on vrn and vrp, a pair drew a net 18 uA from x instead
of zero. The P memory carried 24.5 uA against 18.3 uA expected from the
replica ratio, and the N memory 16.1 uA against 15.0 uA.

Cause
-----
The replica devices are diode-connected, so the P replica runs at a
source-drain voltage of about 0.42 V and the N replica at 0.53 V, while the
memory drains sit at x, near 0.9 V. The lvt PMOS at L = 0.35 um gains about
35 % of current over that difference. The first replica also mirrored the N
replica current into the P replica through an lvt NMOS at 1.4 V of drain
voltage, which added 22 %.

Fix
---
The replica branches are fed from ibl through L = 2 um mirrors (MLM, MND,
MNP), so only the replica devices themselves see a drain-voltage error. The
P replica is 1.5 times the 1:3 width (6 fingers of 1 um against 4), which
balances the pair at tt: 16.0 uA N and 15.4 uA P with the gates on the
replica levels.

Run
---
Operating point of si_core and gga with A coarse closed and B on the replica
levels, tt, schematic (scratch deck that became benches/loop.spice).

Summing node level over the corners
===================================

What failed
-----------
In the loop testbench x sat at 1.12 to 1.16 V at ss, 1.71 V, -20 C and at
0.66 to 0.75 V at ff, 1.89 V, 85 C, against 0.85 to 0.95 V required. At
ss, -20 C the full-rate margin with -2 FS held fell to 32.1 deg with the
first gga and 34.1 deg with the output limit, against 55 deg.

Cause
-----
x is vbcg plus the source-gate voltage of the common-gate device MCG.
vbcg is the gate of an NMOS diode, so both terms rise with the slow corner
and the cold, and fall together at the fast corner and the heat. The memory
N then sits at a different drain voltage than its replica, which also moves
the output limit in current (near 2 FS at ff, 85 C in low power).

Fix
---
Not fixed. vbcg needs a reference that holds the source of a replica of
MCG at 0.9 V, so that x no longer carries the sum of two thresholds.

Run
---
benches/loop.spice at ss_cold, schematic, and scratch copies of it with the
first gga and with a stepped input at ss_cold and ff_hot.

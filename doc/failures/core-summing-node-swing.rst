Summing node swing against a supply-ratioed level
=================================================

What failed
-----------
With vbcg set by a replica of MCG whose source is held at vdd / 2, x sits
within 15 mV of the reference with the pair at its quiescent current: 0.904 V
at tt, 0.851 to 0.866 V at the 1.71 V corners and 0.951 V at ff_hot in full
rate, within 1 mV of that in low power. With a state held on A coarse it
moves further: in the loop testbench x reads 0.835 V with -2 FS held at
sf_cold and 0.970 V with +2 FS held at ff_hot, and 0.885 to 0.921 V over
+-2 FS at tt.

Cause
-----
x is vbcg plus the source-gate voltage of MCG at the sink current. gn and
the drain of MCG move by about 0.37 V over +-2 FS, and MCG (lvt,
L = 0.35 um, 0.2 to 0.35 V of source-drain voltage) has an intrinsic gain
near 10 there, so x follows by about 40 mV. A level ratioed from the supply
spans 0.855 to 0.945 V over 1.71 to 1.89 V and leaves 5 mV at each end.
iref into a poly resistor was no better: 10 uA into 90 kOhm gives 0.976 V
at ss_cold (res high, -20 C) and 0.825 V at ff_hot.

Fix
---
Not fixed. A cascode on MCG would cut the swing by its gain, but with x at
0.86 V and gn at 0.67 V for +2 FS at the cold corners, 0.19 V is left for
MCG, a cascode and MSER. The swing shrinks only with more gga gain at a
constant drain voltage of MCG, or with a lower gn for Iq + 2 FS (a wider N
memory).

Run
---
Operating points of benches/loop.spice at held 0 and +-2 FS, all five
corners, schematic (scratch copies of the deck).

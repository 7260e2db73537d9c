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
vref is now a 3:1 divider (R30, R31), which gives a quarter of vdd, plus a
current into it from vpr through M41 (one unit in full rate) and M42 with
the switch M43 (three more units in low power, where vpr carries a quarter).
The current units have the geometry of M32, so the mode ratio holds. The
supply now moves vref by a quarter of its step, and the resistor corners,
which raise the current term at ss_cold and lower it at ff_hot, pull
against the supply there. In the loop testbench x reads 0.860 to 0.936 V
over the five corners, both modes and held 0 and +-2 FS (sf_cold -2 FS
lowest, ss_cold +2 FS highest), against 0.835 to 0.970 V before.

With vref at vdd / 2, x1 sat at 0.847 to 0.851 V at the ph_f falls of the
low-power modulator at sf_cold, so start-up was never declared before the
input reversal (ready_cycles 41 in the 16-clock cut, 151 in the whole
run). With the new vref the whole low-power run gives 12 clocks at
sf_cold and 9 at tt, with dens_diff 0.500 and 0.492, states within 1.67 FS
and 0.2857 mW at tt (0.281 mW before).

Run
---
Operating points of benches/loop.spice at held 0 and +-2 FS, all five
corners, schematic (scratch copies of the deck); benches/bias_vbcg.spice at
all five corners; benches/mod_lp.spice at sf_cold with measure = 16, before
and after, and whole at sf_cold and tt after.

Low-power loop margin at ff, 1.89 V, 85 C
==========================================

What failed
-----------
The loop testbench at ff_hot gave no low-power margin: with +2 FS held the
loop gain started at -14 dB (lf gain of the +2.5 FS case, same cause), so
pm_lp_deg was not printed. The other four corners gave 75.1 to 79.7 deg.

Cause
-----
The operating point of the +2 FS case at ff_hot in low power (schematic,
operating-point copy of benches/loop.spice) has gn 2.5 mV above hn, the
output limit, and MCG with 25 mV of source-drain voltage, so the loop has no
gain. The limit itself sits where it was designed: at gn = hn the N memory
of A coarse carries 33.8 uA, which is Iq + 3 FS in low power. What fills it
is not the held current (20.7 uA at x) but two other terms.

* The P memory does not turn off. gp floats during the case and is anchored
  through 1 Gohm to vrp + (gn - vrn). At 85 C the off gate switches on gp
  leak a few nA, which holds gp 104 mV under that level (1.804 V against
  1.908 V), so P keeps 6.3 uA. In low power at ff_hot the P memory carries
  Iq at a source-gate voltage of only 0.09 V (vrp is 1.798 V at 1.89 V), and
  it still carries 2.5 uA with its gate at vdd.
* The three pairs that are not sampling sit on the replica levels and draw
  -3.3 uA each (N 4.4 uA, P 7.6 uA), against -0.6 to +0.5 uA at the other
  corners in low power. The P replica MRP is a diode at 0.09 V of
  source-drain voltage while the memory P sees 0.94 V, and at that current
  the memory P gains about a factor of 2 from drain-induced barrier
  lowering. The N replicas (MRN, MHN) run at 0.4 to 0.5 V against 0.95 V and
  add only 10 to 15 %.

The output-limit replica (MHN, MSR) is therefore not the cause: running MHN
at the memory drain voltage would lower hn and move the limit down.

A transient copy of the case (A coarse closed, parked for 20 ns every
125 ns) gives the same picture: gp follows gn with about half of its step
through CLS and the LP storage capacitors, P stays near 6.4 uA and gn
reaches hn within each sample, x rising to 1.015 V.

Attempts
--------
1. gp anchor at 1 Mohm instead of 1 Gohm, so that leakage moves gp by 4 mV
   only: pm_lp 72.45 deg at ff_hot, but pm_fr at ff_hot fell from 56.07 to
   55.78 deg. Not kept: the anchor makes gp follow gn one to one, while the
   capacitive divider of CLS and the P storage gates gives about 0.5 in low
   power, so the case would hide a limit that the transient shows.
2. vref for vbcg moved from vdd / 2 to a quarter of vdd plus a mode-scaled
   current into the divider (made for the start-up row, see the summing node
   note), which puts x at 0.90 V instead of 0.95 V at ff_hot. A scratch
   netlist gave pm_lp 72.43 deg at ff_hot; the same circuit drawn in the
   schematic gave no margin again, because the floating gp and the held B
   gates settle where their leakage balances, and that moves with any
   change of the x level. The operating point of this case is not defined
   by the circuit at 85 C.

3. Anchors defined by the circuit rather than by leakage: every anchor at
   1 Mohm, B on the replica levels, and gp on vrp plus the share of the gn
   step that CLS passes (0.66 in full rate, 0.48 in low power, read from
   v(gp)/v(gn) between 0.3 and 30 MHz). With the B anchors still at 1 Gohm
   this gave pm_lp 80.47 deg and pm_fr 56.28 deg at ff_hot. With the B
   anchors at 1 Mohm as well, B sits on the replica levels and draws
   2 x -3.3 uA, the +2 FS case at ff_hot has no margin again, and pm_fr
   reads 57.46 to 65.22 deg over the corners (fs_cold lowest). This version
   is kept in the testbench, because its operating point no longer depends
   on leakage.

Fix
---
Not fixed; best figure 75.0 deg at tt, no value at ff_hot. With the
operating point defined, A coarse must carry the held 2 FS, plus 3 x 3.3 uA
for the replica offset of the three other pairs, plus the P current that
gp cannot turn off (about 4 uA), which reaches hn. Two parts remain. The P
replica must run at the memory drain voltage: a diode cannot, because its
drain sits 0.09 V under vdd, and a pull-up current source has no room there
either, so it needs a level-shifted diode loop inside the gga. And the
testbench reads the held current at x, so with B on the replica levels A
holds 2.66 FS when the case reads 2 FS at ff_hot; the held current of A
alone is the quantity the margin target names.

Run
---
benches/loop.spice at ff_hot, tt, ss_cold, sf_cold and fs_cold (schematic),
operating-point and transient copies of it at ff_hot in low power, and
scratch netlists with the changed anchors and bias.

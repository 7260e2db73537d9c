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

4. P replica at the memory drain voltage, in the gga. MRP became 1:3 of
   the P memory (4 fingers of 1 um) with its drain held near x by MCP, a
   copy of MCG on vbf (rpd 0.98 to 1.03 V against x at 0.89 to 0.94 V).
   Its current was compared with one ibg finger (MRF) through the 2:1
   mirror MME and MMA, and the error at rph drove MDR (8 um, L = 0.5 um),
   which fed vrp and the ibl sink from vdd, in triode where vrp sits 33 mV
   under vdd. CCP (0.8 pF MIM) and RZP (0.57 Mohm) compensated the loop
   (see the note on the P replica loop compensation). At ff_hot in low
   power with +2 FS held, vrp rose from 1.798 V to 1.857 V, a pair on the
   replica levels drew -0.63 uA instead of -3.3 uA (P 3.69 uA, N 4.32 uA)
   and gn stopped 21 mV under hn. Over the corners such a pair drew -1.27
   to +0.55 uA in full rate and -0.63 to 0 uA in low power.

   The loop testbench met the row at every corner, as the table below
   shows against the diode replica.

   =========  ===========  ===========  ===========  ===========
   Corner     pm_lp diode  pm_lp loop   pm_fr diode  pm_fr loop
   =========  ===========  ===========  ===========  ===========
   tt         75.00        76.03        58.17        57.94
   ss_cold    79.57        78.70        61.98        58.20
   ff_hot     no value     73.77        58.41        56.73
   sf_cold    77.99        77.66        65.22        63.81
   fs_cold    75.84        76.79        57.46        58.10
   =========  ===========  ===========  ===========  ===========

   Margins are in degrees.

   bias_vbcg kept 92.7 to 99.4 deg, and the drawn gga passed DRC and LVS
   in the si_core sign-off. The integrator testbench at tt gave a gain
   error of 3.57 % in full rate and 1.01 % in low power (4.23 % and 1.70 %
   with the diode replica), but a settle error of 0.061 % and 1.23 %
   (0.029 % and 0.85 %). The likely cause, not traced, is that vrp now
   recovers from the parking steps through a loop of 1.4 MHz in low power
   instead of through a diode. The first si_core sign-off of the change
   failed in core_loop at ff_hot: with -2 FS held the extracted loop
   started below 0 dB (gn 94 mV, gp 1.617 V), where the diode replica gave
   71.33 deg. That testbench still anchored gp and the B gates through
   1 Gohm, so at 85 C gp sat where the switch leakage of si_core put it
   (1.61 to 1.62 V with either replica, far above the 1.384 V that its own
   anchor asked for). The diode replica ran vrp 38 mV lower in full rate
   (1.716 V against 1.754 V), and the B pairs on it supplied the P current
   that the held -2 FS needs.

   With core_loop anchored as the loop testbench is (see the note on the
   core loop bench anchors), the si_core sign-off passed, with pm_fr of the
   extracted core at 56.55 to 66.61 deg (ss_cold lowest, ff_hot 66.61). The
   loop testbench figures above were reproduced. bias_vbcg gave 98.34 and
   93.22 deg at tt and 96.48 and 92.70 deg at ff_hot (full rate and low
   power). The integrator testbench, whose source has since been retimed
   to change only in B halves, gave at tt a gain error of 0.99 % in both
   modes and a settle error of 0.058 % in full rate and 1.23 % in low
   power, and mod_lp at ff_hot a ones density of 0.523, a largest
   state of 1.53 FS, 12 ready cycles and 0.304 mW. The integrator figures
   against the diode replica on the same testbench are in the table below.

   ========================  ===========  ===========
   integ figure              diode        loop
   ========================  ===========  ===========
   gain error, tt            1.46 %       0.99 %
   gain error, ff_hot        3.99 %       3.05 %
   settle error, tt          0.029 %      0.058 %
   settle error, ff_hot      0.065 %      0.065 %
   low-power gain, tt        1.69 %       0.99 %
   low-power gain, ff_hot    13.6 %       12.4 %
   low-power settle, tt      0.85 %       1.23 %
   low-power settle, ff_hot  0.21 %       1.78 %
   ========================  ===========  ===========

   The low-power settle error is not a row, but it grows by a factor of 8
   at ff_hot, which fits the slower recovery of vrp named above.

Fix
---
Attempt 4 together with the core_loop anchors meets the row: pm_lp 73.77 to
78.70 deg over the five corners (ff_hot lowest) and pm_fr 56.73 to
63.81 deg in the loop testbench. The margin of the extracted core at
ss_cold drops from 59.72 to 56.55 deg with the replica loop, which leaves
1.5 deg above the limit. The testbench still reads the held current at x,
so with B on the replica levels A holds more than the case names (2.66 FS
for 2 FS at ff_hot with the diode replica), and the held current of A alone
is the quantity the margin target names.

Run
---
benches/loop.spice at ff_hot, tt, ss_cold, sf_cold and fs_cold (schematic),
operating-point and transient copies of it at ff_hot in low power, and
scratch netlists with the changed anchors and bias. Attempt 4: signoff sim
of loop at the five corners and of bias_vbcg at the five corners with the
new gga schematic, of integ at tt with both replicas, operating-point
copies of loop with +2 FS held in both modes, signoff run of
signoff/si_core.toml, and operating-point and re-anchored copies of
core_loop at ff_hot (extracted). With the core_loop anchors: signoff run of
signoff/si_core.toml, signoff sim of loop at the five corners, of
bias_vbcg and integ at tt and ff_hot, and of mod_lp at ff_hot, and of integ
at tt and ff_hot with the diode replica, all on the schematic except the
si_core sign-off.

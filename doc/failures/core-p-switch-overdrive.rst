P gate switch at low gp
=======================

What failed
-----------
The full-rate margin with -2 FS held was 22 deg at sf_cold and 30 deg at
ss_cold. The transfer from gp to the P memory gate had a pole at about
3 MHz.

Cause
-----
With -2 FS held, gp falls to 0.93 V at 1.71 V, -20 C. The PMOS gate switch
has its well on vdd, so its threshold with 0.78 V of source-bulk voltage
nearly equals its source-gate voltage, and it passes the loop signal
through about 250 kOhm.

Fix
---
Putting the switch in its own well on gp and doubling it to 16 um brought
the margin to 63 deg at sf_cold, but at ff_hot the off switches of the
three other cells then leaked about 0.1 nA each between gp and their held
gates, which would move a held P gate by some 15 mV over a half period.
The switch is back at 8 um in the vdd well, and an lvt NMOS of 4 um on the
complementary gate signal is placed beside it. It conducts only where gp
is low, and it is strongly off when open. Without a dummy of its own the
NMOS raised the integ gain error at tt from 1.53 % to 2.32 %: its overlap
capacitance kicks the P gate by several millivolts at every turn-off, and
the current that this moves follows the P transconductance, so the signal.
A half-size lvt NMOS dummy on the opposite gate signal cancels the kick
(1.71 %). With the dummy and the final storage
capacitors the margin with -2 FS held is 58.8 deg at ss_cold and 80.8 deg
at sf_cold.

Run
---
benches/loop.spice at sf_cold, ss_cold and ff_hot, and an AC copy of it
that reads the P gate against gp, schematic.

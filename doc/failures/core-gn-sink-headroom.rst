Cascoded gn sink at the low end of gn
=====================================

What failed
-----------
The cascode of the gn sink (MNC, gate from a diode at four times the MNS
density) holds MNS at 0.23 V. With -2 FS held at ff_hot, gn falls to about
0.2 V, MNC leaves saturation and the full-rate loop gain at 10 kHz falls to
13 to 16 dB (37 dB with the pair at its quiescent current). A lower cascode
level was tried: MNC twice as wide and its gate diode at the MNS density,
which put MNS at 0.12 V. The integ testbench at tt then read a
settle_error of 0.106 % against 0.035 % before.

Cause
-----
gp follows gn at a fixed offset (vrp - vrn) that grows with the supply, so
at 1.89 V the P memory reaches Iq + 2 FS only with gn near 0.2 V, and two
saturated devices do not fit under that. At 0.12 V MNS sits at the edge of
saturation, so the sink current follows the cascode node, which the gn steps
kick through the gate-drain capacitance of MNC at every sub-phase start.

Fix
---
The cascode stays at 0.23 V. MND has its own cascode (MNE) on the same gate,
so the 16:1 ratio holds at the drain voltage of MNS. The low loop gain with
-2 FS held at ff_hot remains (15.5 dB, 96 deg margin at 40 MHz).

Run
---
benches/loop.spice at ff_hot, an operating-point copy of it at held +-2 FS,
and benches/integ.spice at tt with each cascode level, schematic.

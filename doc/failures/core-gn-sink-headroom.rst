Cascoded gn sink at the low end of gn
=====================================

What failed
-----------
The first cascode of the gn sink (MNC, W = 16 um, gate from a diode at four
times the MNS density) held MNS at 0.23 V. With -2 FS held at ff_hot, gn
falls to 0.20 V, MNC left saturation and the full-rate loop gain at
10 kHz fell to 13 dB (36 dB with the pair at its quiescent current).

Cause
-----
gp follows gn at a fixed offset (vrp - vrn), which grows with the supply,
so at 1.89 V the P memory reaches Iq + 2 FS only with gn near 0.2 V. Two
saturated devices do not fit under that.

Fix
---
MNC is 32 um wide and its gate diode runs at the MNS density, so MNS sits
at 0.12 V and MNC saturates down to about 0.18 V. MND gets its own cascode
(MNE) on the same gate, so the 16:1 ratio holds with MNS near the edge of
saturation.

Run
---
benches/loop.spice at ff_hot and an operating-point copy of it at held
+-2 FS, schematic.

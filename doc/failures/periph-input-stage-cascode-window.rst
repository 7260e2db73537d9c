Input stage: one cascode bias for every corner
==============================================

What failed
-----------
The input stage was resized for headroom at ss, 1.71 V, -20 °C and its
cascodes were given their own gates, vcn for the NMOS and vcp for the PMOS
cascodes, in place of ri. With the fold mirrors at L = 0.35 µm
(W = 80 µm), the PMOS cascodes at L = 1 µm (W = 60 µm), the NMOS common gate
at W = 30 µm and the P steering switches at W = 10 µm, the gain into x1 at
±40 µA is 1.006 at ss_cold (x1 at 0.9 V, vcn = 0.95 V, vcp = 0.59 V), and
every device that carries Iq + 2 FS keeps at least 104 mV above Vdsat. The
same sizes at tt give no better than 2.7 % for any pair of vcn and vcp
between 0.65 V and 1.15 V, and at ff_hot no better than 22 %. PMOS cascodes
at L = 0.5 µm (W = 80 µm) give 2.2 % at ss_cold.

Cause
-----
The threshold of the L = 0.35 µm pfet_01v8_lvt falls from 0.54 V at ss_cold
to 0.34 V at tt, while the L = 1 µm cascode stays near 0.52 V to 0.65 V.
The diode of the N fold (M12) must hold its own cascode and itself in
saturation, which needs Vsg12 at least Vdsat45 + Vdsat12. At tt and 40 µA
that is 0.366 V against 0.293 V, a window of 70 mV for vcp, and at ff_hot
the window is gone, so the diode-side cascode enters triode and the copy
runs 8 % above the diode. A longer mirror keeps the window open at tt but
lowers fn at ss_cold, where M5 then loses its Vds margin at -2 FS. The
L = 0.5 µm cascode has too little output resistance, so the diode and the
copy differ by 12 mV of Vds and 2 % of current.

Fix
---
Not made. The sizes above stay in a scratch netlist and the schematic keeps
the cascodes on ri. A fix needs a cascode bias that follows the PMOS
threshold of the mirror (a replica of the diode and cascode stack at the
full-scale current density) or an N fold that does not take its headroom
from the diode voltage.

Run
---
DC sweeps of iin over ±2 FS with x1 held at 0.85 V, 0.9 V and 0.95 V,
vbcg set by a bench loop so that ri sits at the x1 level, ideal vcn and vcp
swept in 50 mV steps, at ss_cold, tt and ff_hot in both modes; scratch decks
outside signoff.

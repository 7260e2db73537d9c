Storage capacitors moved to MIM
===============================

What failed
-----------
The gate capacitors of the memory pairs were moved from MOS capacitors on
the far rail to MIM capacitors on the source rail of each device (N gates to
vss, P gates to vdd), sized to the capacitance that the MOS devices showed
at their gate voltage (281 fF for N, 160 fF for P). The full-rate loop
crossover with the pair at its quiescent current rose from 58 to 87 MHz at
tt, and the margin with +2 FS held fell from 65.8 to 55.5 deg.

Cause
-----
In full rate the low-power MOS capacitors are disconnected, but their
channels stayed inverted against a floating node with a large junction, so
they still added some 50 to 70 fF to each gate. The switched MIM leaves only
the junction of its switch in series, about 2 fF.

Fix
---
The MIMs are 13 um (N, about 355 fF) and 9.8 um (P, about 205 fF) square.
The crossover at zero is 79 MHz at tt (60.5 MHz at ss_cold, 119 MHz at
ff_hot) and the margin with +2 FS held 58.4 deg at tt, 55.1 deg at ff_hot.

Run
---
benches/loop.spice at all five corners, schematic, and the same deck at
sf_cold with the earlier si_core netlist in place of the new one.

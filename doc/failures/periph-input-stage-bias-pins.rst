Input stage and comparator terminations off their bias pins
===========================================================

What failed
-----------
The first operating point of input_stage and cmp drew 0.5 µA and 0 µA, and
iin, the dump node and the comparator input sat at 0.53 V to 0.78 V.

Cause
-----
The diode-connected PMOS devices that terminate ibi, ibd and ibc were drawn on
local nets (pbi, pbd, pbc) instead of on the pins, so the bias sinks pulled
their pins to ground and every mirror in the two blocks was off.

Fix
---
The terminations now sit on the ibi, ibd and ibc pins. The blocks bench reads
the iin, dump and comparator input levels, which would show the same fault.

Run
---
An ngspice operating point of bias, input_stage and cmp at tt, outside signoff.

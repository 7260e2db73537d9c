Bias pin voltage of the gga
===========================

What failed
-----------
The ibg and ibl pins of the gga sat at 0.43 V at tt, which leaves the NMOS
cascode sinks of the bias block little more than their saturation voltage,
and less at 1.71 V and -20 C.

Cause
-----
The diode-connected PMOS terminations were sized for matching only
(W/L = 2 at 10 uA for ibg and W/L = 1 at 5 uA for ibl, L = 2 um), which needs
1.37 V of source-gate voltage.

Fix
---
The terminations and their mirrors were widened to W/L = 4 (ibg) and
W/L = 2 (ibl) at the same length and finger width, keeping every ratio. The
pins now sit at 0.54 V at tt.

Run
---
Operating point of the loop testbench at tt, schematic.

Unequal fingers in the gga bias mirrors
=======================================

What failed
-----------
The gga sink took 37.8 uA from gn while the source fed 29.8 uA into x, so
8 uA of the bias flowed out of x through the sampling pair.

Cause
-----
The NMOS diode that sets the sink was one finger of 1 um, the sink six
fingers of 2 um. The narrow-width shift of the threshold made the ratio 12.6
instead of 12.

Fix
---
Every mirror in the gga uses fingers of the same width as its diode (2 um at
L = 2 um), and the sink now follows ibl through MBM and MND.

Run
---
Operating point of si_core and gga, tt, schematic (scratch deck).

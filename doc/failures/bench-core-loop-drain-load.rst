Core loop bench: load of the drains on x
========================================

What failed
-----------
core_loop holds only si_core and gga, so the input stage and DAC drains on
x are a bench load. As a resistance and a capacitance read at 1 kHz and
10 MHz (658 kohm and 112 fF at held 0, tt), the margin with +2 FS held was
59.1 deg, against 65.8 deg in the loop bench with the real blocks.

Cause
-----
The drains are lossy near the crossover. At 100 MHz their capacitance falls
to 78 fF and they conduct 30 uS, as a capacitance behind the cascodes' 1/gm
would. A plain capacitance leaves out that damping.

Fix
---
core_ports fits the drains as a resistance, a capacitance, and a
capacitance in series with a resistance, from the 10 MHz and 100 MHz
points, for each held state. With that load core_loop gives 67.5 deg at
+2 FS and 82.7 deg at held 0 at tt, against 65.8 and 82.4 deg in loop.

Run
---
``signoff sim signoff/bundledelta.toml core_ports --corner tt --at held=1``
and ``signoff sim signoff/si_core.toml core_loop --corner tt --schematic``.

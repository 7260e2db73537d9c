Modulator benches: run time past the simulation limit
=====================================================

What failed
-----------

``mod_fr`` at tt did not finish within the 30 minutes that signoff allows a
run by default, and no figure came out. ``mod_lp`` at tt ran into the same
limit.

Cause
-----

The deck simulates a 1 us supply ramp and 304 clocks (20 us in full rate).
The offset bench holds the same blocks over 19 clocks and shows where the
time goes.

.. list-table:: Cost of the offset bench at tt, schematic, 1 ns maximum step
   :header-rows: 1

   * - Figure
     - Value
   * - Time points per half period
     - about 250
   * - Points at the maximum step between edges
     - about 20
   * - CPU time per point
     - about 22 ms

Nearly all points sit within 2 ns of the clock edges (the rise of ph_c, the
fall of ph_c with the rise of ph_f, the fall of ph_f with the rise of ph_h),
where the 0.3 ns edges and the tolerance of reltol = 1e-4 hold the step
small. A larger maximum step would save less than a tenth. The modulator
bench therefore needs about 160 000 points, close to an hour of CPU time a
run in either mode.

Fix
---

The decks keep the specification's clock counts and edges. The modulator and
offset decks set ``reltol=1e-3`` and the KLU solver in their own ``.option``
line, while the integrator benches keep 1e-4. On a 1.2 us cut of the offset
deck this took 186 s of CPU to 74 s (11 753 to 5 485 points); Gear
integration took 97 s and was not kept. A whole ``mod_fr`` run now takes
about 17 minutes of CPU (about 250 points a clock) and ``mod_lp`` about 28
(about 370 points a clock with its 1 ns step), which is still too long for the
CI aim, as the records say.

Run
---

``signoff sim signoff/bundledelta.toml mod_fr --corner tt`` and the same for
``mod_lp`` (schematic), stopped by the limit. The cost figures are from
``signoff sim signoff/bundledelta.toml offset --corner tt --samples 0``.

clkgen: time step too small at a clock breakpoint
=================================================

What failed
-----------

clkgen alone at tt, driven by PULSE sources with 0.375 ns ramps through
100 ohm and loaded by 80 fF on every output, stopped at 56.0 ns with "Timestep
too small" (time step 1.25e-23 s). That instant is the falling edge of ph_f in
the second half period, the first time the fine phase of the other cell was
gated off. Changing to Gear integration did not help.

Cause
-----

The step size had grown to the default maximum between edges, and ngspice
could not land on the PULSE breakpoint. The circuit itself switched cleanly.

Fix
---

A maximum step removes it (0.05 ns in that deck). The benches give theirs
explicitly for that reason (1 ns in full rate, 4 ns in low power).

Run
---

A standalone ngspice deck of clkgen at tt with the kit's standard-cell
netlists; not a signoff bench.

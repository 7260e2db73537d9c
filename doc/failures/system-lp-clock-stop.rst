Low-power modulator: bit clock lost edges in simulation
=======================================================

What failed
-----------

The ``mod_lp`` runs ended with the post script refusing the record because
bitclk had too few rising edges: 289 of 305 at tt, where it stayed high for two
periods 16 times, and 2 of 305 at ss_cold. The ``mod_fr`` runs at all five
corners had every edge.

Cause
-----

The transient step, not the circuit. The low-power deck allowed a maximum step
of 4 ns. A copy of the ss_cold deck cut to 8 us gave 30 toggles of the cell
select but only 3 rising edges of bitclk with the 4 ns step, so the retiming
flip-flop missed edges of ph_c. The same copy with a 1 ns step gave 30 edges of
both. The full-rate deck already used 1 ns.

Fix
---

``mod_lp`` uses a 1 ns maximum step, as ``mod_fr`` does. The post script keeps
refusing a record with the wrong number of bitclk edges, so a lost edge fails
the row instead of giving a density.

Run
---

``signoff run signoff/bundledelta.toml`` (mod_lp at all five corners, 4 ns
step) and two copies of the ss_cold deck cut to 8 us, run directly in ngspice
with 4 ns and 1 ns steps.

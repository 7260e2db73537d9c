Low-power modulator: cell select toggles twice on slow clock edges
==================================================================

What failed
-----------

The ``mod_lp`` runs ended with the post script refusing the record because
bitclk had the wrong number of rising edges. With a 4 ns maximum step: 289 of
305 at tt and 2 of 305 at ss_cold. With a 1 ns step: every edge at tt and
ff_hot, but 303 at ss_cold, 295 at fs_cold and 5 at sf_cold. All ``mod_fr``
runs had every edge.

Cause
-----

A copy of the sf_cold deck cut to 8 us, saving the cell select (csel) inside
clkgen, showed csel rising at 1.103 us and again at 1.123 us, that is at the
rise and at the fall of the 20 ns ph_h pulse, and later at every ph_h pulse.
The toggle flip-flop (dfxbp_1 with D on its own Q_N) passes the new value
through on the falling clock edge when that edge is slow: the low-power phases
have 1.2 ns edges (10 to 90 %) through 100 ohm, against 0.3 ns in full rate.
The same happened with Gear integration. With a 0.2 ns step the 3 us copy
toggled correctly, and clkgen alone at sf_cold with a 1 ns step gave 40 bitclk
edges in 40 clocks, so the margin is small and the outcome depends on the
step and the load, but the race is in the circuit: nothing sharpens the bench
edges before the flip-flop clock pins.

Fix
---

Not made yet. The phases must enter clkgen through buffers that restore fast
edges before any flip-flop clock pin, and the toggle feedback should leave
from Q through an inverter rather than from Q_N, to add hold margin. The
low-power rows stand in the pending list until then. The post script refuses
a record with the wrong number of bitclk edges, so the fault fails the rows
instead of giving a density. ``mod_lp`` now uses a 1 ns step, as ``mod_fr``
does.

Run
---

``signoff run signoff/bundledelta.toml`` (mod_lp at all five corners, 4 ns
step), ``signoff sim signoff/bundledelta.toml mod_lp`` at all five corners
with a 1 ns step, copies of the ss_cold and sf_cold decks cut to 3 and 8 us
with internal nodes saved, run directly in ngspice, and clkgen alone at
sf_cold.

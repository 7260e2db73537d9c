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

clkgen was redrawn from its own gates. ph_h and ph_c each pass a Schmitt
trigger and an inverter, which give the two clock phases of a static
master-slave flip-flop (pass gates with clocked keepers), and the toggle
takes D from Q through an inverter.

The first cut of that flip-flop still lost edges: a 48-clock cut of
``mod_lp`` at sf_cold (1 ns step) gave 44 bitclk edges against 49, and the
full deck at tt with a 4 ns step gave 16 against 305. The saved nodes showed
the master node of the toggle falling from 1.7 V to 0.2 V at the clock edge.
The slave node, which holds the old state, was written back into the master
through the slave pass gate as it opened, because the master's output
inverter was of minimum size and the slave keeper was as strong as it. The
master's output inverter is now twice the size (W = 1.3 µm and 2 µm) and
every keeper is at L = 0.3 µm, and the retime flip-flop drives sel through
an inverter instead of hanging the inv_4-sized driver on its slave node.
The same cut at sf_cold then gives 49 edges in 49 clocks, each 250 ns apart.

With a 4 ns step the same cut still gave 48 edges in 49 clocks (one gap of
375 ns) and took 319 s of CPU against 389 s, so ``mod_lp`` kept its 1 ns
step for a while. A 2 ns step at tt then lost 6 edges in 80 clocks. The saved
nodes showed the same write-back at a ph_h rise where the Schmitt output was
slow: the slave node at 1.8 V pulled the master's output (tmb) up through the
opening slave pass gate, and the master keeper, whose input is that same
node, turned the master over within 0.4 ns.

The master keeper and the slave pass gate now take separate inverters on the
master node (M19/M20 for the keeper, M113/M114 for the slave), and likewise
in the retime flip-flop (M115/M116), so a kick on the slave side never
reaches a keeper input. With that, ``mod_lp`` cut to 80 clocks keeps every
edge at tt with a 2 ns and a 5 ns step and at sf_cold with a 5 ns step, and
the deck now runs at a 5 ns maximum step. The post script still refuses a
record with the wrong number of bitclk edges.

Run
---

``signoff run signoff/bundledelta.toml`` (mod_lp at all five corners, 4 ns
step), ``signoff sim signoff/bundledelta.toml mod_lp`` at all five corners
with a 1 ns step, copies of the ss_cold and sf_cold decks cut to 3 and 8 us
with internal nodes saved, run directly in ngspice, and clkgen alone at
sf_cold. For the redrawn clkgen, copies of ``mod_lp`` cut to 48 clocks
(``--at settle=4 --at measure=20``) with the clkgen nodes saved, at sf_cold
and tt, and ``mod_lp`` at tt.

The isolated flip-flops were checked with ``signoff sim signoff/bundledelta.toml
mod_lp --at measure=16`` at tt (``--at tmax=2n`` and ``tmax=5n``) and at
sf_cold (``tmax=5n``), and the 2 ns failure with a copy of the tt deck run
directly in ngspice with the clkgen nodes saved.

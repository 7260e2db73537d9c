=========================
bundledelta records
=========================

1 Records outside CI
====================

The runs below are too long for CI or compare two runs, so they are make targets whose results are kept
here. Every figure comes from the schematic netlists of the design as committed with this file, simulated in
ngspice through ``signoff sim``.

1.1 Monitor pin in the product setting (make record-testpin)
------------------------------------------------------------

With test = 0 the monitor copies end on the dump node instead of mon1 and mon2. The table compares the
densities of ``mod_fr`` at tt with test = 0 (``signoff sim ... mod_fr --corner tt --at testpin=0``) against
the same bench with test = 1 from the full ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - test = 1
     - test = 0
   * - dens_pos
     - 0.7578
     - 0.7578
   * - dens_neg
     - 0.2422
     - 0.2422
   * - dens_diff
     - 0.5156
     - 0.5156
   * - power_mw
     - 0.951
     - 0.950

The bitstreams give the same densities, so moving the monitor copies between the pins and the dump does not
disturb the held gates at tt. With test = 0 the states cannot be read, so state_max_fs and ready_cycles of
that run say nothing.

1.2 Simulation cost (make record-cpu)
-------------------------------------

Each ``mod_fr`` and ``mod_lp`` run prints its CPU time (cpu_s) and accepted time points per clock
(points_per_clock) from ngspice's own count. The table gives them for the runs of the full ``signoff run``
(mod_fr, 19:33) and of ``signoff sim ... mod_lp`` at all corners with the 1 ns step (20:01), each on one
thread of this 8-core machine while seven other runs shared it.

.. list-table::
   :header-rows: 1

   * - Corner
     - mod_fr cpu_s
     - mod_fr points per clock
     - mod_lp cpu_s
     - mod_lp points per clock
   * - tt
     - 1007
     - 247
     - 1696
     - 364
   * - ss_cold
     - 1019
     - 252
     - 1724
     - 385
   * - ff_hot
     - 1000
     - 248
     - 1575
     - 366
   * - sf_cold
     - 1121
     - 251
     - 1772
     - 380
   * - fs_cold
     - 1007
     - 252
     - 1650
     - 366

A point costs about 13 to 15 ms with the KLU solver at reltol 1e-3; the integrator benches keep 1e-4. Nearly
all points of a full-rate clock sit within 2 ns of the phase edges, and the low-power clock adds the 1 ns step
over its longer half periods. The full ``signoff run`` took 63 minutes on 7 cores (261 CPU minutes): 45 for
the specification rows and 18 for the planted fault, which reruns ``mod_fr`` at tt. With the low-power step at
1 ns the CPU total grows to about 300 minutes, so CI takes about an hour on 8 cores and would take well over
two hours on 2 cores, beyond CI's limit there. This is open: the transistor modulator needs cheaper runs
(fewer standard-cell transistors in clkgen, or a faster simulator set-up) before it fits a
2-core machine.

1.3 Fine pair over a long run (make record-finepair)
----------------------------------------------------

FINEPAIR_TEXT

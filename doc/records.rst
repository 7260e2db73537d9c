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
1 ns the CPU total grows to about 300 minutes: ``.ci/run`` on a clean clone with an empty HOME took 3600 s on
this 8-core machine (specification rows 2599 s, fault 1000 s) and ended in SIGNOFF OPEN. On 2 cores the same run
would take well over two hours, beyond CI's limit there. This is open: the transistor modulator needs cheaper runs
(fewer standard-cell transistors in clkgen, or a faster simulator set-up) before it fits a
2-core machine.

1.3 Fine pair over a long run (make record-finepair)
----------------------------------------------------

The record runs integ1 with its input stage, DAC, bias and clkgen, loaded by integ2, with the comparator on
integ1's oa1 closing a first-order loop at +7 uA DC input, with the kit's mismatch switched on (seed 1) at tt,
and reads the net current held by the A and B fine pairs 2 ns after each fine gate falls. Without the fine
reset (R1) the fine pair integrates the coarse-to-fine injection mismatch and grows by tens of uA over a few
hundred clocks.

The full record of 2000 clocks takes about 100 CPU minutes and was not run. A cut of 300 clocks was run
(``signoff sim signoff/bundledelta.toml record_finepair --corner tt --at clocks=300``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Held fine-pair current, clocks 0 to 2 after the 200 ns ramp
     - up to 387 uA (power-up state)
   * - Largest held fine-pair current after clock 20
     - 5.24 uA
   * - Mean size, first 100 clocks (including power-up)
     - 3.78 uA
   * - Mean size, last 100 clocks
     - 3.01 uA
   * - A fine pair at clocks 50, 150, 299
     - -0.92, -1.62, -3.09 uA
   * - B fine pair at clocks 50, 150, 299
     - -0.43, 4.61, 5.04 uA

After power-up the fine pairs settle within a few clocks and stay within about 5 uA, which is the replica
mismatch of this sample plus the coarse residual. The B pair moved from -0.4 to 4.6 uA between clocks 50 and
150 and then stayed near 4.5 to 5 uA, so 300 clocks do not rule out a slow drift; the 2000-clock record is
still to be run. An earlier 210-clock cut summed the PMOS drain current with the wrong sign (the simulator
reports it as a positive magnitude) and its figures are discarded.

1.4 Cost of a CI run
--------------------

The table gives the CPU time of one run of each bench at tt, which ``signoff run`` repeats at every corner
(offset: 30 mismatch samples at ss_cold). The modulator figures are the cpu_s that mod_post prints, from the
clean-clone CI run of 2026-12-21 (started 03:01), in which the five mod_lp and three mod_fr runs shared the
8 cores with other simulations, so they read high. The other figures are from ``signoff sim`` of the same
benches at tt while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s per run
     - Runs in CI
     - Note
   * - mod_lp
     - 2381 to 3148
     - 5
     - 397 to 405 time points a clock with the 1 ns step
   * - mod_fr
     - 1756 to 1947
     - 5, and 1 more for the planted fault
     - 255 to 269 time points a clock
   * - integ
     - 935
     - 5
     - full rate (508 s at a 0.1 ns step) and low power
   * - offset
     - 90 to 145
     - 30
     -
   * - blocks
     - 123
     - 5
     -
   * - loop
     - 30
     - 5
     - ten held cases
   * - bias_vbcg
     - 11
     - 5
     -
   * - core_loop (si_core configuration)
     - 3
     - 5, and 5 more for the layout fault
     - extracted core

Summed, one CI run needs roughly 350 to 400 CPU minutes under that load and about 80 minutes on 8 cores,
which is over the budget of 190 CPU minutes and 35 minutes. A 2-core machine would exceed CI's 120 minutes.
The redrawn clkgen (112 MOSFETs against 194) saved only about 4 % of mod_fr, because the count of clock edges
and the Schmitt triggers' extra time points set the cost, and a coarser low-power step lost a bitclk edge in
49 at sf_cold. This stays open as ``ci_two_cores`` in the pending list.

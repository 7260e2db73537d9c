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

CPU_TABLE

1.3 Fine pair over a long run (make record-finepair)
----------------------------------------------------

FINEPAIR_TEXT

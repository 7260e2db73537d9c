=========================
bundledelta records
=========================

1 Records outside CI
====================

The runs below are too long for CI or compare two runs, so they are make targets whose results are kept
here, simulated in ngspice through ``signoff sim``. Sections 1.1, 1.2, 1.3 and 1.5 come from the schematic
netlists of earlier commits, with the integrator core on its schematic, and were not rerun after the merged
extraction of si_core and gga went into every bench; where a section names no commit, its commit was not
recorded. Section 1.4 comes from the clean-clone CI of the design with the extracted core.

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

The table gives the time of one run of each bench, which ``signoff run`` repeats at every corner (offset:
30 mismatch samples at ss_cold). The figures are from ``.ci/run`` on a clean clone of commit dba9b14 with an
empty HOME (2026-12-21, started 22:26), alone on this 8-core machine, with the merged extraction of si_core
and gga in every bench. Each is the elapsed time of the run's folder, from its deck to its last file. Every
run is one ngspice thread and at most eight ran at a time on the eight cores, so the elapsed time stands
close to the run's CPU time; the CPU of the whole run comes from the operating system below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds a run
     - Runs in CI
     - Note
   * - mod_lp
     - 1083 to 1603
     - 5
     - 5 ns maximum step, default trtol
   * - mod_fr
     - 977 to 1104
     - 5
     - trtol=20
   * - integ
     - 748 to 837
     - 5
     - full rate and low power, abstol=1e-10 and vntol=1e-5
   * - offset
     - 85 to 150
     - 30
     -
   * - blocks
     - 105 to 149
     - 5
     - KLU
   * - loop
     - 33 to 48
     - 5, and 5 more for the planted fault
     - KLU, ten held cases
   * - bias_vbcg
     - 9 to 14
     - 5
     - KLU
   * - si_core configuration
     - 34 in all
     - 1
     - DRC, LVS, core_loop at five corners and the layout fault, beside the modulator's run

``.ci/run`` printed a wall time of 2812 s (46 minutes) and a CPU time of 20752 s (345 minutes), read by
``times`` from the operating system for every process that the run waited for. The specification part of
the modulator's sign-off took 2777 s and its planted fault 25 s. The five integ runs started about 31
minutes into the run, after the modulator and offset runs, and were the last to end. The clean-clone CI of
the previous commit, with the capacitors of the extraction in Magic's own order, took 2741 s and 19935 s.
Against the schematic core (clean-clone CI of commit acc1548: 3272 s and 22226 s), mod_fr took 977 to 1104 s
a run against 936 to 995 s and mod_lp 1083 to 1603 s against 1224 to 1630 s. integ took 748 to 837 s against
1109 to 1173 s, with the extracted core and the tighter absolute tolerances together; the runs were not
repeated with one change at a time, so the share of each is not known. blocks took 105 to 149 s against 145
to 172 s, and KLU alone took it at tt from 195 to 173 s in two runs side by side. The run is still over the 190 CPU
minutes that a 2-core machine needs to stay within CI's 120 minutes, so ``ci_two_cores`` stays in the
pending list.

1.5 Corner crossings (make record-crossings)
--------------------------------------------

Each block's shortest bench ran once at the six crossings that the specification's ranges allow beyond the
five CI corners: slow and cold at the high supply (ss_cold_hv: ss, 1.89 V, -20 C, resistors and capacitors
high), fast and hot at the low supply (ff_hot_lv: ff, 1.71 V, 85 C, low), slow and hot (ss_hot: 1.71 V,
85 C), fast and cold (ff_cold: 1.89 V, -20 C), and the kit's resistors and capacitors at their high end with
fast transistors (ff_rc_high, 1.8 V, 27 C) and at their low end with slow ones (ss_rc_low). The runs are
``make record-crossings`` (records/crossings.toml, blocks, loop, clkgen and bias_vbcg, schematic) on
2026-12-21 at 09:01, on the design of commit 4a4bf7d, which differs from the one committed with this file
only in documents, the crossings table script and the clkgen bench's maximum step. The table below is the
output of ``scripts/crossings_table.tcl``.

.. list-table::
   :header-rows: 1

   * - Corner
     - input_gain_error_pct
     - vbcg_fr_v
     - iin_pin_fr_v
     - cmp_in_fr_v
     - dac_imbalance_fr_ua
     - cmp_wrong_fr
     - pm_fr_deg
     - pm_lp_deg
     - bitclk_edges_lp
     - bitclk_expected_lp
     - fine_end_fr_ns
     - vbcg_pm_fr_deg
     - vbcg_pm_lp_deg
   * - ss_cold_hv
     - 1.575
     - 0.3634
     - 0.9437
     - 0.9518
     - -79.12
     - 2
     - 62.79
     - 78.91
     - 8
     - 8
     - 25.21
     - 100.3
     - 94.02
   * - ff_hot_lv
     - 3.711
     - 0.6285
     - 0.7923
     - 0.799
     - -0.151
     - 0
     - 58.93
     - none
     - 8
     - 8
     - 25.2
     - 96.29
     - 92.64
   * - ss_hot
     - 1.933
     - 0.5282
     - 0.8835
     - 0.886
     - -0.01101
     - 0
     - 57.63
     - 78.15
     - 8
     - 8
     - 25.27
     - 98.7
     - 93.33
   * - ff_cold
     - 0.5718
     - 0.4702
     - 0.8526
     - 0.8629
     - -0.03209
     - 0
     - 58.7
     - 76.01
     - 8
     - 8
     - 25.19
     - 97.62
     - 92.95
   * - ff_rc_high
     - 1.395
     - 0.6864
     - 0.9391
     - 0.9444
     - 0.03179
     - 0
     - 57.34
     - 75.55
     - 8
     - 8
     - 25.16
     - 99.75
     - 93.98
   * - ss_rc_low
     - 0.7874
     - 0.2939
     - 0.8
     - 0.8095
     - -79.21
     - 2
     - 60.41
     - 75.07
     - 8
     - 8
     - 25.22
     - 96.62
     - 92.43

Every crossing keeps every bitclk edge in low power, ends the fine sub-phase within 26 ns and keeps the vbcg
replica loop above 92 deg. The full-rate loop margin lies between 57.3 and 62.8 deg. Three misses were found:

* The full-rate comparator decides wrongly at ss_cold_hv and ss_rc_low (cmp_wrong_fr = 2, so the DAC output
  measured after those decisions reads -79 uA of imbalance). The other four crossings decide every case
  correctly, and the low-power comparator is right at all six. The same miss shows in the blocks bench at the
  CI corners ss_cold and fs_cold (2 wrong) and sf_cold (1 wrong), so it is now held by a project goal
  (comparator_decisions) and listed as pending, with its cause and two attempts in the failure note on the
  comparator mirror bins. The modulator benches still meet their density, state and start-up rows
  at those corners.
* pm_lp_deg has no value at ff_hot_lv, as at ff_hot, for the cause given with the phase_margin_lp row in
  the pending list.
* The input-stage gain error reads 3.7 % at ff_hot_lv, as at ff_hot (finding C3, pending).

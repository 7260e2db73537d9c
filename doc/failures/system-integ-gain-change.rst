Integrator gain error grew after the clkgen redraw
==================================================

What failed
-----------

integ at tt read a gain error of 1.76 % on the repaired core and bias, before
the redrawn clkgen and the drawn core's schematic changes were merged. On the
merged design the same bench read 4.20 % at tt and 3.17 to 4.27 % at the
other corners except sf_cold (1.66 %), against the limit of 3 %. The
held-current change over a 20 mV supply step moved from 0.76 to 1.78 uA at
tt at the same time.

Cause
-----

The redrawn clkgen powers up with the other cell selected. Its toggle
flip-flop has no reset, and at tt, ss_cold, ff_hot and fs_cold the first
half from the end of the warm-up is now an A half, where it used to be a B
half. The core, the switch edges and the storage gates play no part.

The testbench changed iin 0.7 ns after the rise of ph_c, at fixed times. With
the old power-up these changes fell in B halves, so the input stage switched
its new current into the dump and had a whole half to settle. With the new
one they fall in A halves, 0.7 ns into the coarse sub-phase of the pair that
integrates them. The input stage is still settling at the end of the fine
sub-phase (the stored A current moves by 0.5 uA/ns there after a 40 uA step
of the source), so the pair holds too little of each change and the bench
reads it as gain. The halves of the same record without a source step are
flat within 0.01 uA.

The supply step also falls in the other half. The bench reads the held
current of whichever cell holds in that half, the A cell through its oa1
copy or the B cell through its ob1 copy, and these differ (0.76 and
1.78 uA at tt). Neither figure is a change of the circuit.

Fix
---

The testbench now retimes iin like the DAC bit, by flip-flops clocked by the
rise of selb, so every change of the source reaches the input stage at the
start of a B half whichever half clkgen powers up in. The source keeps its
1 MOhm and 1 pF, and its current changes with an edge of about 0.4 ns. The modulator's own input moves by a
few percent of full scale a clock at most, so a settled input is the case
that the gain row describes. The step levels, the settling steps and the
supply step are unchanged.

The input stage's settling after a step of the source is left as it is. It
is recorded in the note on the slow input stage.

Runs
----

integ at tt, schematic, full rate, with one change at a time against the
merged design. The first A half after the warm-up is at 1437.5 ns (even) or
1468.75 ns (odd).

===============================  =====  ======  ======  ======  =========
Run                              Gain   Settle  Fine    Supply  First A
                                 error  error   end     step    half
                                 (%)    (%)     (ns)    (uA)
===============================  =====  ======  ======  ======  =========
Merged design                    4.204  0.0293  25.028  1.776   even
clkgen before the redraw         1.757  0.0521  25.053  0.755   odd
2 fF estimates back on the       4.223  0.0299  25.028  1.897   even
storage gates
Stimulus one half later          0.929  0.1437  25.028  0.109   even
iin retimed by selb              1.424  0.0295  25.028  1.770   even
===============================  =====  ======  ======  ======  =========

The estimated gate loads change nothing, and the old clkgen brings back the
old figures with it. Starting the stimulus one half later moves the source
steps into B halves and the gain error to 0.93 %, but it also lets the
warm-up loop run one more A half, which leaves y1 33 uA lower, so the
settling steps reach -74 uA and settle_error_pct rises to 0.144 %. Retiming
iin keeps the starting level of the merged design within 0.3 uA.

At sf_cold clkgen already powered up with a B half first. There the
retimed bench reads 1.668 % against 1.66 % before, which shows that the
retiming only removes the dependence on the power-up half.

Every run above is ``signoff sim signoff/bundledelta.toml integ`` or a
full-rate copy of its deck run by ngspice in a scratch folder, with the
netlists of the merged design and the named change.

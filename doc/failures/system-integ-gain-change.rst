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
flip-flop has no reset, and at tt and fs_cold the first half from the end
of the warm-up is now an A half, where it used to be a B half. At ss_cold,
ff_hot and sf_cold it is still a B half. The core, the switch edges and the
storage gates play no part in the change.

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
1 MOhm and 1 pF, and its current changes with an edge of about 0.4 ns.
The modulator's own input moves by a few percent of full scale a clock at
most, so a settled input is the case that the gain row describes. The step levels and the settling steps are
unchanged.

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

Remaining miss
--------------

With the retimed source the row is met at tt, sf_cold and fs_cold and still
missed at ss_cold and ff_hot, where the first half was already a B half
and the figures did not move. A full-rate copy of the deck with an ammeter
between the input stage and x1 splits the gain into the input stage (its
current into x1 over iin, read over the last 2 ns of each A half) and the
integrator (y1 over that current).

=========  ==========  ===========  ==========
Corner     Total gain  Input stage  Integrator
=========  ==========  ===========  ==========
ss_cold    0.9682      0.9969       0.9712
ff_hot     1.0358      1.0252       1.0103
=========  ==========  ===========  ==========

At ff_hot most of the error is the input stage, whose diode-side cascode
leaves its window there (see the note on the input stage's cascode bias).
At ss_cold the input stage is within 0.3 % and the integrator itself holds
2.9 % too little, so the cause there lies in the core or in the drain
voltage of its ob1 copy. A later trace found it in the ob1 copy and the
switch that takes it to x2 (see the note on the ob1 copy switch).

Attempts on the remaining miss, each read by integ, schematic:

1. Source retimed by selb (the fix above). gain_error_pct 3.18 % at
   ss_cold and 3.59 % at ff_hot, against 3.17 % and 3.59 % before.
2. Estimated 2 fF loads back on the storage gates, at tt only: 4.22 %
   against 4.20 %, so the gate loads are not the lever.

Figures at every corner
-----------------------

The figures of the retimed bench, from ``signoff sim signoff/bundledelta.toml
integ`` at each corner, schematic, full rate and low power, are listed
below. Only gain_error_pct, settle_error_pct and fine_end_ns are rows, and
the supply step is read in the cell that holds in the 12th clock, which
depends on the power-up half.

=======  ======  ======  ======  ======  ======  ======  ======  ======
Corner   Gain    Settle  Fine    Supply  Gain    Settle  Fine    Supply
         error   error   end     step    error   error   end     step
         (%)     (%)     (ns)    (uA)    LP (%)  LP (%)  LP (ns) LP (uA)
=======  ======  ======  ======  ======  ======  ======  ======  ======
tt       1.424   0.0295  25.028   1.177   2.825  0.668   99.471   0.227
ss_cold  3.181   0.0974  25.096  -0.432   5.327  2.280   99.647   0.192
ff_hot   3.588   0.0795  24.980  -0.102  13.790  0.289   99.344  -0.076
sf_cold  1.668   0.0556  25.083  -0.193   2.108  1.317   99.636   0.201
fs_cold  1.693   0.0274  25.039   2.351   3.518  0.346   99.498   0.266
=======  ======  ======  ======  ======  ======  ======  ======  ======

At tt the low-power figures before the change were 2.600 %, 0.728 %,
99.471 ns and 0.246 uA. The low-power gain test reads y1 down to -1.9 FS,
where the warm-up loop leaves it, so its figures follow the held level more
than the source. The supply step now comes one clock earlier, at another
held level, which moved hold_supply_ua at tt from 1.77 to 1.18 uA.

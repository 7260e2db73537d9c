Integrator bench: powered start leaves the gate drive on a slow tail
====================================================================

What failed
-----------
To cut the run time of the integ testbench, its supplies were started at
their level (no ramp, the operating point as the first state) and the cell
select of clkgen was set high by ``.ic``, as the offset testbench does. The
warm-up was cut to 11 clocks in full rate and 5 in low power, with the
source still retimed by selb and ``abstol=1e-10 vntol=1e-5`` added. The CPU
time at tt fell from 1027 s to 718 s, but the full-rate figures moved far
outside what the comparison allows (0.3 % of gain error, 0.01 % of settling
error). A longer warm-up from the operating point did not bring them back.

.. list-table:: Full-rate case at tt, schematic
   :header-rows: 1

   * - Start and warm-up
     - gain_error_pct
     - settle_error_pct
     - Worst step residual (uA)
     - hold_supply_ua
   * - ramp, 23 clocks (committed)
     - 0.993
     - 0.0578
     - 0.023
     - 0.735
   * - ramp, 35 clocks
     - 1.245
     - 0.0788
     - 0.032
     - 0.768
   * - operating point, 11 clocks
     - 1.155
     - 0.5575
     - 0.223
     - 5.457
   * - operating point, 11 clocks, default abstol and vntol
     - 1.148
     - 0.5573
     - 0.223
     - 5.416
   * - operating point, 23 clocks
     - 1.406
     - 0.2682
     - 0.107
     - 3.107

fine_end_ns read 25.028 ns in every run. The y1 levels of the steps follow
the start (from +62 to -55 uA with the ramp, +53 to -64 uA after 11 clocks
from the operating point), but every one of the six step residuals grew by
5 to 26 times while the levels moved by 10 uA, so the level alone does not
explain the change.

Cause
-----
With the clocks at rest the operating point puts the gate drive of
integ1's grounded-gate amplifier far from where switching holds it. gn
starts at 0.640 V and reaches 0.539 V after 12 halves, 0.528 V after 32 and
0.527 V after 44, against 0.524 V in the ramped deck from half 44 on. vbcg
dips from 0.491 V to 0.468 V in the first clocks and takes about 1 us to
recover. The settling residuals and the held supply step follow gn, so after
23 clocks from the operating point they are still on that tail.

The committed deck is on a tail too, coming from the other side. At its
start (half 46) vbcg is 0.488 V against the 0.491 V it settles to, and x1 is
0.905 V against 0.915 V. Twelve more warm-up clocks keep every step level
within 2 uA, yet move gain_error_pct by 0.25 % and settle_error_pct by
0.021 %, which is more than the 0.01 % any shorter deck was to be held to.

The added absolute tolerances moved gain_error_pct by 0.007 % and
settle_error_pct by 0.0003 % from the operating point, so they are not the
cause.

Fix
---
None committed. The deck keeps its ramp and its 23 and 7 warm-up clocks. A
shorter bench must start from a state in which gn, vbcg and x1 are already
where switching holds them, and the reference to compare it with must then
be the settled integrator (a ramped run with a warm-up long enough that
more clocks no longer move the figures), not the committed deck.

Run
---
Copies of the integ deck at tt, schematic, with the header of ``signoff sim
signoff/bundledelta.toml integ --corner tt``, run by ngspice in a scratch
folder and read by scripts/integ_post.tcl. The runs from the operating
point and with 35 ramped clocks were full rate alone and also wrote vbcg
and integ1's gn, gp and vrn. The committed figures and the 1027 s are from
``signoff sim signoff/bundledelta.toml integ --corner tt``.

Integrator bench: cheaper time steps scatter the settling residual
==================================================================

What failed
-----------
To cut the run time of the integ testbench, its full-rate case was run at
tt with a larger maximum step, a looser truncation tolerance and device
bypass. Each saved a quarter of the CPU or less, and each moved
settle_error_pct by far more than the 0.005 % allowed.

.. list-table:: Full-rate case at tt, reltol = 1e-4
   :header-rows: 1

   * - Change
     - Accepted / rejected points
     - gain_error_pct
     - settle_error_pct
     - Worst step residual (uA)
   * - none (0.1 ns)
     - 33 921 / n.a.
     - 1.460
     - 0.0291
     - 0.012
   * - 0.05 ns (reference)
     - 52 748 / 4 761
     - 1.452
     - 0.0339
     - 0.014
   * - 0.2 ns
     - 24 930 / 6 006
     - 1.464
     - 0.0897
     - 0.036
   * - trtol = 20
     - 29 447 / 3 274
     - 1.448
     - 0.0894
     - 0.036
   * - bypass = 1
     - 33 930 / 5 679
     - 1.331
     - 0.0986
     - 0.039

Cause
-----
The six settling steps leave 1 to 14 nA at the end of the fine sub-phase,
which is a few parts in 10^4 of the 40 uA step and close to what reltol =
1e-4 resolves. The residual of each step is extrapolated from three
samples 1 ns apart, so any change of the time grid around those samples
moves it by tens of nA. Between 0.1 and 0.05 ns the steps agree within
4 nA. At 0.2 ns, with trtol = 20 or with bypass, single steps read 35 to
39 nA. Bypass also moved the gain error by 0.13 %.

Fix
---
None of the three is used. The bench keeps its 0.1 ns step (0.4 ns in low
power), the default trtol and no bypass. Points near the clock edges (about
190 of the 485 in a half) are set by the truncation error at reltol =
1e-4, the rest by the maximum step, and two thirds of the full-rate points
fall in the 23 warm-up clocks.

Run
---
Copies of the integ deck at tt, schematic, full-rate case alone, run by
ngspice with ``rusage all`` in a scratch folder and read by
scripts/integ_post.tcl. The unchanged figures are from ``signoff sim
signoff/bundledelta.toml integ --corner tt``.

Offset bench: looser truncation and bypass move the reading
===========================================================

What failed
-----------
With the kit-cell counter gone, the offset testbench still took about
130 s of CPU a sample, against an aim of 60 s. Three solver options that cut
the time points or the device evaluations were tried on mismatch sample 1
at ss_cold. Each moved offset_ua by more than its solver error.

.. list-table:: Sample 1 at ss_cold, reltol = 1e-3 unless given
   :header-rows: 1

   * - Options
     - CPU (s)
     - offset_ua
   * - reltol = 1e-4 (reference)
     - 248
     - 2.111
   * - none added
     - 130
     - 2.117
   * - abstol = 1e-10, vntol = 1e-5 (kept)
     - 111
     - 2.116
   * - trtol = 10
     - 104
     - 2.162
   * - trtol = 20
     - 93
     - 2.200
   * - abstol, vntol and bypass = 1
     - 72
     - 2.352

Cause
-----
The reading is the difference of two y1 values 8 clocks apart, divided by
8, so 0.1 uA of error in it is 0.8 uA of y1 at the end of the window. A
looser trtol lets more truncation error into the stored charges, and bypass
skips device updates smaller than the tolerance. Both errors are small at
each step but add up in the held states over the window.

Fix
---
Only the absolute tolerances are loosened (0.1 nA and 10 uV). trtol and
bypass keep their defaults. A sample then takes about 110 s of CPU on a
loaded machine.

Run
---
Copies of the offset deck at ss_cold, mismatch sample 1 (seed 1), with the
DAC pattern from the retimed source, run by ngspice with ``rusage all`` in
a scratch folder and read by scripts/offset_post.tcl.

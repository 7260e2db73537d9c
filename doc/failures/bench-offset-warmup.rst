Offset bench: warm-up length moves the offset
=============================================

What failed
-----------
Shortening the offset testbench was tried twice to cut its run time, and
both times the figure moved by far more than a small part of the 3 uA limit.

In the first try, with the first mismatch draw at ss_cold, offset_ua read
0.245 uA after 4 clocks of warm-up, 1.320 uA after the committed 6 clocks
and 1.084 uA after 8 clocks, while the run time fell by only 10 % from 6 to
4 clocks.

In the second try the 30 samples of the CI run at ss_cold were read again
over earlier windows of the same pattern, which is what a shorter warm-up
does to the reading. The worst sample is listed below for each window.

.. list-table:: worst offset_ua of 30 samples at ss_cold, by window
   :header-rows: 1

   * - Window (pattern clocks)
     - Worst offset_ua
     - Sample
   * - 1 to 9
     - 4.84
     - 8
   * - 2 to 10
     - 5.12
     - 17
   * - 3 to 11
     - 3.66
     - 17
   * - 4 to 12 (committed)
     - 2.21
     - 7

Two changes that keep the timing were tried on sample 7 (2.211 uA). The
option bypass=1 cut its CPU time from 141 s to 111 s but read 1.347 uA.
Taking bitb from an inverter on bit, in place of the second 3-input parity
gate, read 1.933 uA, although the DAC sends both sources to the dump while
the bit changes. At reltol=1e-4 the two decks read 2.278 and 2.017 uA, so
that difference is not a tolerance effect. Its cause was not traced.

Cause
-----
The reading still sits on the power-up transient of the bias. vbcg, which
carries a 1.8 pF MIM capacitor, rises from 0.175 V at 0.33 us and comes
within 1 mV of its final 0.247 V only after about 1.5 us. The drift of y1
settles over the same time. Run for 36 clocks,
sample 7 reads -4.21, -2.21, -1.18, -0.74 and -0.71 uA a clock over the
windows that start at pattern clocks 1, 4, 12, 20 and 28, and sample 26
settles at +0.78 uA against +1.75 uA in the committed window. The settled
offsets of both are well inside the limit, but every change to the start
or to the time grid moves the committed reading by tenths of a uA.

Fix
---
After the vbcg reference was moved to a quarter of vdd for the low-power
start-up, the same bench read 3.12 uA on sample 3 (30 samples at ss_cold,
values from 0.07 to 3.12 uA), over the limit, with the committed ramp. The
bench now starts with its supplies at their level instead of ramping them
over 200 ns, so the operating point puts the bias and vbcg where they
settle and the pattern window reads the offset of the running integrator.
The 30 samples at ss_cold then read 0.27 to 2.41 uA (sample 26), with a
spread of 0.37 uA about a common part near 1.6 uA. The clocks, the pattern
and the reading window are unchanged, so the cost is too. Start-up is held
by the modulator benches' own rows.

Run
---
offset at ss_cold, schematic: the 30 samples of the CI run read again by
scripts/offset_post.tcl over other windows, and samples 7 and 26 run
directly in ngspice from the CI run's decks, for 12 and 36 pattern clocks,
with bypass=1, with bitb from an inverter and at reltol=1e-4.

The supply change was run with ``signoff sim signoff/bundledelta.toml offset
--corner ss_cold --samples 30`` (schematic, 2026-12-21), against the 30
samples of the ``signoff run`` of the same design started at 09:01.

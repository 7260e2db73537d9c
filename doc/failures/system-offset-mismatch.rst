Offset bench: large drift in some mismatch samples
==================================================

What failed
-----------

The offset bench at tt gave 1.04 uA without mismatch, within the
specification's 3 uA. With mismatch, 5 of the first 16 samples exceeded it.
The figures below are from the schematic.

.. list-table:: offset_ua at tt, mismatch samples 1 to 16
   :header-rows: 1

   * - Sample
     - offset_ua
     - Sample
     - offset_ua
   * - 1
     - 11.97
     - 9
     - 2.17
   * - 2
     - 1.30
     - 10
     - 3.85
   * - 3
     - 1.36
     - 11
     - 1.27
   * - 4
     - 6.52
     - 12
     - 0.42
   * - 5
     - 8.99
     - 13
     - 1.10
   * - 6
     - 1.06
     - 14
     - 0.65
   * - 7
     - 0.48
     - 15
     - 5.37
   * - 8
     - 1.63
     - 16
     - 0.28

In sample 1 the y1 steps did not follow the DAC. Between clocks the reading
moved by -80 uA where the pattern asks for -40 uA, and by +14 uA where it asks
for +40 uA, while the nominal run steps by 40 uA within a few uA. The mon1
current also sat at 50 to 100 uA in sample 1 against 23 to 45 uA nominal.

Cause
-----

Most likely the power-up state of integ1. In the offset bench the input is
zero and the pattern has zero mean, so nothing pulls y1 back from where the
supply ramp left it. The nominal run reads y1 at 2 to 4.5 FS throughout, and
sample 1 at 5 to 10 FS, where integ1 is far outside its linear range and its
steps no longer follow the DAC. A shortened full-rate modulator run at tt
(2 settling and 8 measured clocks) shows the same start, with y1 near 9 FS
and y2 near +9 FS after the ramp, which the loop then removes at about
0.5 FS a clock. The bound of 1.52 FS on y1 in this bench assumes a start near
zero.

Fix
---

Two changes took the samples back into range. The gga output clamp (see the
note on the pair current without a limit in overload) stops a pair near
3 FS at tt, so integ1 no longer powers up at 5 to 10 FS. The bench now takes
its bit from a counter that alternates the DAC from power-up until the
pattern starts, which holds y1 near its power-up level without a net drift.
With both in place the full ``signoff run`` of 2026-12-20 (schematic) met the
offset row at ss_cold in all 30 samples, with a worst of 2.13 uA.

Run
---

``signoff sim signoff/bundledelta.toml offset --corner tt`` (schematic, 0.1 ns
maximum step, samples 1 to 16 of 30, the run stopped after sample 16) and
``signoff sim signoff/bundledelta.toml offset --corner tt --samples 0``
(1 ns maximum step).

The shortened modulator run was the mod_fr deck with 2 settling and 8
measured clocks, run directly in ngspice on signoff's tt netlists. It is not
a bench of the project.

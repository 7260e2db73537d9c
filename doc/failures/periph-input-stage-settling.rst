Input stage slow after a change of iin
======================================

What failed
-----------
The current that the input stage delivered to x1 took tens of nanoseconds to
follow a change of iin. With iin stepped from 0 to -20 µA 1 ns into an A half,
x1 received almost nothing by the end of the coarse sub-phase and 8 µA by the
end of the fine sub-phase. After a return to zero, 1.4 µA was still flowing a
clock later.

Cause
-----
The folded mirrors were built for gain accuracy before the diodes got their
input cascodes (W = 60 µm, L = 2 µm and W = 40 µm, L = 4 µm, about 1 pF of
gate each) and idled at 2.5 µA. Each mirror gate had to slew 100 mV to
200 mV with the signal current, and a starved path recovered at a fraction of
a microampere.

Note that the fold cannot be removed. The iin pin and x1 both sit at the
summing-node level, so a common-gate device between them would have no Vds,
and a single mirror per path inverts the sign of the current.

Fix
---
The mirrors are now W = 20 µm, L = 1 µm with the same cascodes, and the pair
idles at 3.75 µA. To pay for it, ibi and ibd fell to 2.5 µA in bias, the
dump replica runs at 1.25 µA, and the dump pair at 5 µA. The stage draws
25.2 µA in full rate and 6.3 µA in low power.

For the same step the error is 3.75 µA at the end of the coarse sub-phase
and 0.29 µA at the end of the fine sub-phase (about 5 ns). A step back to
zero leaves 5.4 µA and 2.0 µA, because at zero input the 1 pF of the source
sees the common-gate input resistance at idle (about 6 ns). With iin held
constant, the steer from the dump to x1 leaves 10 nA to 50 nA at the end of
the coarse sub-phase. L = 0.5 µm mirrors settle the step to 18.2 µA at the
coarse end, but they give 0.32 µA rms of zero-input current against 0.19 µA,
and 2.4 % of gain error at 20 µA.

Run
---
A scratch deck with bias, input_stage and dac, x1 held at 0.9 V through
300 Ω and 0.3 pF, sel toggled every 31.25 ns and iin stepped by the Norton
source of the benches, at tt outside signoff. Zero-input current over
10 mismatch seeds at tt in an operating-point deck. The blocks bench at tt
for the supply currents.

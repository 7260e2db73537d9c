Integrator gain and settling limited by the input stage
=======================================================

What failed
-----------
The integ testbench at tt gave a gain error of 9.4 % (limit 3 %) and flagged
the 40 uA steps as not settling by the end of the fine sub-phase. The stored
A current rose by about 0.07 uA/ns all through the fine sub-phase instead of
approaching a final value.

Cause
-----
With ammeters added on x1 in a copy of the deck, the current that the input
stage delivers to x1 was seen to settle with a time constant of about 8 ns
after each steer from the dump to x1. In the A half after iin changed to
-20 uA it was -13.6 uA at the end of the coarse sub-phase and -17.5 uA at the
end of the fine sub-phase. With iin at zero it delivered -3.5 uA drifting to
-2.7 uA. The S2I cell follows the current it is given, so the stored value
ramps with it. Against the current actually delivered at the end of the fine
sub-phase, the integrator core alone gains 0.955 to 0.99 (copy readings on
ob1), and the input stage 0.92.

Fix
---
Not fixed here. The input stage needs its steered output to settle within the
coarse sub-phase. The core's own gain error of about 2.5 % is close to the
limit and is not yet explained. One candidate is the drain voltage of the 1:4
copies, which differs from x by up to 50 mV, against a PMOS memory whose
current changes by several percent over that range.

Run
---
benches/integ.spice at tt, schematic, and a scratch copy of its deck with
0 V sources in series with the input stage and DAC outputs.

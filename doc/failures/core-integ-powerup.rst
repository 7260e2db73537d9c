Integrator state after power-up in the integ testbench
======================================================

What failed
-----------
With the DAC bit taken from the testbench from the first clock, integ1
powered up holding -180 uA (4.5 FS) and stayed there, because an open-loop
integrator keeps whatever it starts with. The gain and settling steps then
ran far outside the 2 FS range. After the gga was resized, the same ramp left
+530 uA (13 FS) in integ1.

Cause
-----
During the supply ramp the pairs sample before the bias and the gga are
up. Nothing in an open-loop testbench pulls the state back. Nothing in the
gga limits gn either, so at tt the N memory can hold several hundred uA
when gn rises towards x; the intended limit near 2.5 FS by the gga output
swing does not exist yet.

Fix
---
Until the measurement starts, the comparator closes a first-order loop
around integ1 alone (integ1.oa1 into the cmp input, its bit through a mux to
the DAC), which brings y1 within 1 FS of zero at about 40 uA a clock. The
warm-up is 20 clocks after the supply ramp. The testbench bit takes over 1 ns
after the first measured ph_c. A clamp of gn that limits a pair near 2.5 FS
is still needed in the gga, for the start-up of the modulator as much as for
this testbench.

Run
---
benches/integ.spice at tt, schematic: the first version without the warm-up
loop, and the run with a 10-clock warm-up after the gga was resized.

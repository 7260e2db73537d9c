Comparator decides 1 for every input at the slow corners
=======================================================

What failed
-----------
In the blocks bench the full-rate comparator decided 1 for -2 µA after its
first decision, so cmp_wrong_fr was 2 and dac_imbalance_fr_ua read -79 µA.
This was seen at the crossings ss_cold_hv and ss_rc_low and also at the CI
corner ss_cold (1.71 V). The low-power comparator was right.

Cause
-----
The input stage, the latch reset and the strobe timing were all in order. The
latch nodes equalise at 0.65 V before each strobe and the input node settles
to within a few mV ahead of it. At ss_cold_hv, at +0.2 µA, the idle twin copies
on b did not cancel: M21 sourced 1.45 µA and M23 sank 2.43 µA where both should
carry about 2 µA, so b ran 0.9 µA short of a. That is about 3.7 µA at the input,
well past the ±2 µA test steps, and a won every decision after the first.

The diodes and their copies had different widths. M7 (30 µm in 5 µm fingers)
and M9 (10 µm in 5 µm fingers) sit in other model bins than their replicas M20
(3.75 µm) and M18 (1.25 µm) and than the copies (7.5 µm and 2.5 µm). The kit's
bins shift by different amounts at ss, so each replica stopped predicting its
main diode's gate voltage. At tt the bins nearly agree, which is why the
residual offset there was only about +0.5 µA.

A second, smaller error lies under the first. M19 copies M18 at about 1.3 V
of drain against 0.6 V on the diode and runs 18 % high at ss_cold_hv, so the
PMOS twin on b sources too much once the bins agree.

Attempts
--------
Every fold mirror and its replica was rebuilt from one unit device repeated
by mult: 3.75/0.5 µm PMOS (M7 x8, M8 x2, M20, M21 x2) and 1.25/1 µm NMOS
(M9 x8, M10 x2, M18, M19, M23 x2), with the total widths unchanged. The twins
then carry 1.99 µA and 2.03 µA at ss_cold_hv, and cmp_wrong_fr is 0 at
ss_cold_hv, ss_rc_low, ss_cold and tt. The M19 error then decides, the offset
changes sign (the decision at +0.2 µA is 0), and at ff_hot the +2 µA decision
is lost (cmp_wrong_fr = 1). The change was not kept.

With the unit devices and a cascode on M19 as well (an NMOS equal to M3, gate
on rc), the decisions are right at ss_cold_hv, tt and ff_hot. The ±0.2 µA
decisions now start from a balanced latch, and the regeneration takes 5.4 ns
to 5.7 ns, above the 5 ns allowed. Before, the offset tilted the latch and hid
its slow regeneration. The latch needs more current or smaller nodes before
this can be kept.

Runs
----
The blocks bench at ss_cold_hv and ss_rc_low (signoff sim of the crossings
record) and at tt, ss_cold and ff_hot (signoff sim of the modulator), scratch
copies of its deck cut to 0.6 µs that saved the latch, fold and replica device
currents, and mod_fr at tt cut to 16 measured clocks.

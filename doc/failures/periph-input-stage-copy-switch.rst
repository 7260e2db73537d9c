Integrator gain lost in the ob1 switch at ss_cold
=================================================

What failed
-----------
integ at ss_cold read a gain error of 5.35 % on the design with the gga's
P replica loop, against 3.18 % before it, and 3.04 % at ff_hot. The current
that the integrator itself held was right at both corners.

Cause
-----
A full-rate copy of the deck with 0 V sources between the input stage, the
DAC and x1, and between x and each memory pair inside si_core, splits the
bench gain into the input stage (its current into x1 over iin), the
integrator (the B cell's own current into x1 over the current delivered)
and the ob1 copy that the bench reads (over the B cell's current). Each
reading is the mean over 22 to 24 ns into a half, schematic.

=========  ===========  ==========  ========  ==========
Corner     Input stage  Integrator  ob1 copy  Bench gain
           into x1      (B cell)    over B
=========  ===========  ==========  ========  ==========
ss_cold    0.9958       1.0051      0.9458    0.9465
ff_hot     1.0290       0.9998      1.0016    1.0304
=========  ===========  ==========  ========  ==========

In the A half the ob1 copy of integ1 drives x2 through M21 and M22 of the
input stage. At ss_cold that transmission gate has about 4 kOhm (operating
point at 10 uA), so the copy drain rose from 0.925 V to 0.967 V while its
current rose by 9.4 uA, with x2 at 0.92 V. The copy pair, an lvt PMOS at
L = 0.35 um among them, loses current with its drain voltage, and over that
swing it copied 5.4 % less than the held B current. At ff_hot the gate has
0.8 kOhm.

At ff_hot the error is the input stage, whose diode-side cascode leaves its
window there (see the note on the input stage's cascode bias).

Attempts
--------
Every figure here is from `signoff sim signoff/bundledelta.toml integ`, full-rate
part of the deck, schematic. Before the change it read 5.35 % at ss_cold and
3.04 % at ff_hot.

1. M21 and M22 five times wider (10 um and 20 um), which brings the gate to
   0.67 kOhm at ss_cold and 0.16 kOhm at ff_hot. gain_error_pct 2.19 % at
   ss_cold and 3.64 % at ff_hot.
2. The dump gate of the same copy (M23 and M24) widened to match, so the
   copy drain keeps one drop in both halves. 2.21 % at ss_cold and 3.64 %
   at ff_hot.

With the second attempt integ reads 0.21 % at tt (0.99 % with the old gate
after the P replica loop). At
ff_hot the same trace as above gives an input stage of 1.0290, an
integrator of 0.9998 and an ob1 copy of 1.0077 over B, against 1.0016 with
the old gate. The 0.8 kOhm of the old gate compressed the copy by about
0.6 % there and hid that much of the input stage's excess. The copy's
remaining 0.8 % over B at ff_hot, with its drain within 4 mV of x1, is not
explained.

The second attempt read as follows at every corner (integ, full-rate part,
schematic).

=======  ======  ======  ======
Corner   Gain    Settle  Fine
         error   error   end
         (%)     (%)     (ns)
=======  ======  ======  ======
tt       0.208   0.0577  25.028
ss_cold  2.207   0.0659  25.095
ff_hot   3.640   0.0663  24.980
sf_cold  2.223   0.0610  25.084
fs_cold  0.128   0.0307  25.039
=======  ======  ======  ======

The wide gate meets the row at ss_cold, but the miss at ff_hot grows, so
the change is not kept. It should come back together with a fix of the
input stage at ff_hot, which then also has the copy's 0.8 % to cover.

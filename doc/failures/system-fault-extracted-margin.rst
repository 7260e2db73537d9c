Planted input-stage fault on the extracted core
===============================================

What failed
-----------
The planted circuit fault ties the gate of M40, the input stage's
decoupling capacitor on ri, to x1. On the schematic core the loop bench
caught it at every corner through phase_margin_fr. With the merged
extraction of si_core and gga in every bench, phase_margin_fr misses its
55 deg at ff_hot without the fault, so the fault can no longer turn a
passing row into a failing one.

The table gives the full-rate and low-power margins (deg) of the loop
bench on the extracted core, with and without the fault.

=======  ==========  ==========  ==========  ==========
Corner   pm_fr       pm_fr       pm_lp       pm_lp
         clean       fault       clean       fault
=======  ==========  ==========  ==========  ==========
tt       55.05       48.37       71.13       62.92
ss_cold  56.28       49.23       73.21       65.14
ff_hot   54.11       47.68       69.21       60.86
sf_cold  61.78       52.95       74.34       65.35
fs_cold  57.61       55.32       69.48       61.83
=======  ==========  ==========  ==========  ==========

The low-power margin stays above 55 deg with the fault at every corner, so
aiming the same patch at phase_margin_lp does not catch it either. A
smaller compensation capacitor in the vbcg replica loop (C9 at 3 by 3 um
in place of 30 by 30 um) was tried as a fault for the bias_vbcg goals and
raised that loop's margin (99.7 to 127.8 deg at tt), so it is no fault
that a row can catch.

Cause
-----
The merged extraction carries 86 fF of wiring capacitance on x (49.0 fF
in si_core, 37.1 fF in the gga), which the schematic core does not have,
and that takes the full-rate margin at ff_hot below the limit before any
fault is planted.

Fix
---
None in this change. The fault stays in signoff/bundledelta.toml and runs
in every sign-off, and its miss is listed in signoff/pending. It is to be
caught again once the margin of the extracted core holds at every corner
(MCG's body and the drain stripes on x), or aimed at another row that
passes there.

Run
---
signoff sim of the loop bench at the five corners with the merged
extraction, on the committed design and on a copy with the fault patch
applied. bias_vbcg at the five corners on a copy with the smaller C9.

Modulator benches: a looser step control stepped over the clock edges
=====================================================================

What failed
-----------

To cut the CPU of the modulator benches, their option line gained
``trtol=20`` with ``abstol=1e-10`` and ``vntol=1e-5``. On a 32-clock cut of
``mod_lp`` at tt this took the run from 125 to 78 CPU s (8167 to 6463
accepted points, 1537 to 97 rejected). The whole ``mod_lp`` at tt gave the
same figures within a count (density difference 0.492 against 0.500, ready
after 9 clocks). At fs_cold, however, the post script refused the record:
295 bitclk edges against 305 with the redrawn keeper drivers, and 302 with
the clkgen before that change. The same deck with the default trtol kept
every edge at fs_cold.

Cause
-----

A copy of the fs_cold deck cut to 2.2 us, with the toggle flip-flop's nodes
saved and run directly in ngspice, lost the toggle at the ph_h rise near
1.603 us. One accepted step of 1.17 ns spanned the whole 1.5 ns edge. The
Schmitt output phhb fell from 1.73 to 0.14 V inside that step, and the
master node tm, which had held its new value of 1.71 V for 100 ns, was found
at 0.31 V at the end of it. With trtol at 20 the truncation test accepts a
step across the regeneration of the Schmitt trigger and the master keeper,
so the solution lands on the other state. Two more inverters in the toggle's
feedback, which would cure a race through the pass gates, gave 293 edges,
and the node traces show no race, so the circuit was left as it is.

Fix
---

``mod_lp`` keeps its option line as it was. The tighter abstol and vntol
alone saved nothing measurable on the whole deck at fs_cold (1224 CPU s
against 1193 s, 242 points a clock in both). ``mod_fr`` keeps ``trtol=20``
with the tighter abstol and vntol, because at its 0.375 ns edges and 1 ns
maximum step it kept every bitclk edge at all five corners and took 872 to
997 CPU s a run, against 1201 to 1304 s in the last clean-clone CI. The post
script still refuses a record with the wrong number of bitclk edges, so a
lost toggle can never pass as a figure.

Run
---

``signoff sim`` of ``mod_lp`` at tt and fs_cold and of ``mod_fr`` at all five
corners with the new options, the 32-clock cuts at tt with one option at a
time, and the cut fs_cold deck with the clkgen nodes saved.

Low-power modulator bench and the order of the extracted capacitors
===================================================================

What failed
-----------
The clean-clone CI of the first commit with the merged extraction in every
bench stopped in SIGNOFF FAIL, because mod_post refused the mod_lp record
at sf_cold: 304 bitclk edges after the ramp, against 305 to 306. An
earlier ``signoff run`` of the same design in a copy of the working tree
had kept every edge at sf_cold (density difference 0.492, ready after 7
clocks). The two decks were the same, and the two merged netlists held the
same devices and the same capacitors with the same values, in another
order and under other names.

Cause
-----
Magic writes the coupling capacitors of an extraction in an order that
changes from run to run. The order of the elements changes the order in
which ngspice builds and solves its matrix, and so the rounding of every
time point. At sf_cold in low power that was enough to lose one toggle of
bitclk. The step that lost it was not traced. The failure note on the
modulator step control shows the same kind of loss, where one long step
across a ph_h edge let the toggle's master node fall to its old state.

Fix
---
scripts/merge_fingers.tcl writes the capacitors sorted by their two nets
and renumbered, so two extractions of one layout give the same netlist and
every CI run simulates the same circuit (tests/merge_fingers.test holds
it). The toggle's sensitivity to the solution's rounding is not mended:
the post script still refuses any record with a lost edge, so a lost
toggle fails the bench and cannot pass as a figure.

Run
---
``.ci/run`` on clean clones of the two commits, and two Magic extractions
of si_core from the same layout, compared line by line and after sorting.

Core loop bench: DC anchors of the held gates
=============================================

What failed
-----------
With the P replica loop in the gga (attempt 4 in the note on the low-power
loop margin at ff_hot), the extracted core_loop bench gave no margin at
ff_hot: with -2 FS held the loop gain started below 0 dB, while the loop
bench with the same gga gave 56.73 deg in full rate there.

Cause
-----
core_loop still anchored gp and the held B gates through 1 Gohm, after the
loop bench had moved to 1 Mohm anchors on the levels a parking phase leaves.
At 85 C the off switches of si_core leak a few nA into these nodes, so gp
settled at 1.61 to 1.62 V instead of the 1.384 V its anchor asked for, and
the operating point was set by leakage rather than by the circuit. The
diode replica passed only because its vrp sat 38 mV lower in full rate and
the B pairs then supplied the P current that -2 FS needs.

Fix
---
core_loop anchors the B gates through 1 Mohm to the replica levels and gp
through 1 Mohm to vrp plus 0.66 of the gn step, the full-rate share of the
loop bench. Everything else in the bench is unchanged. The table gives
pm_fr_deg of the extracted core with both anchorings and both replicas.

=========  ==========  ==========  ==========  ==========
Corner     1 Gohm,     1 Gohm,     1 Mohm,     1 Mohm,
           diode       loop        diode       loop
=========  ==========  ==========  ==========  ==========
tt         59.66       59.18       59.69       59.19
ss_cold    59.72       56.27       60.04       56.55
ff_hot     71.50       no value    73.04       66.61
sf_cold    65.34       62.44       65.50       62.07
fs_cold    63.33       63.30       63.03       62.99
=========  ==========  ==========  ==========  ==========

Margins are in degrees. With the diode replica the new anchors move the
margin by at most 1.5 deg. The P replica loop costs 3.5 deg at ss_cold,
where the +2 FS case sets the figure.

Run
---
``signoff run signoff/si_core.toml`` with the P replica loop and the new
anchors (SIGNOFF PASS, the 1 Mohm loop column), and copies of its
core_loop decks run with ngspice on the extracted netlists of both gga
versions for the other columns. The copies reproduce the sign-off figures
within 0.1 deg.

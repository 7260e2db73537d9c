Modulator benches: a short lead-in before the second window
===========================================================

What failed
-----------

To save 16 of the 304 clocks of each modulator run, the second window was
started 8 clocks after the input flips from the positive to the negative
level, instead of 24 (a new setting, resettle, which mod_post reads). At tt
both modes gave the same densities as before (0.500 full rate, 0.492 low
power). ``mod_lp`` at sf_cold read a largest state of 1.98 FS against the
limit of 2 FS (1.79 FS in the last CI run).

Cause
-----

The states swing after the flip. At sf_cold in low power y2 reaches
-1.93 FS five clocks after it and y1 +1.98 FS eight clocks after it, at the
first clock of the shortened window. The state row reads the windows, so it
read the swing, while the specification's 128 clocks of DC input describe
the settled loop.

Fix
---

Both decks set resettle to 24 again, the same as the first lead-in. mod_post
keeps reading the setting, so the two lead-ins can still differ.

Run
---

``signoff sim`` of ``mod_fr`` and ``mod_lp`` at tt and of ``mod_lp`` at
ss_cold and sf_cold with resettle at 8, and the per-clock states of the
sf_cold run read with the mod_post procedures.

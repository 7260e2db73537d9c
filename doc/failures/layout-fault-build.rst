Layout fault judged on the unpatched layout
===========================================

What failed
-----------
The planted x strap patch left phase_margin_extracted passing at every
corner (56.74 deg at ss_cold, as without it), so the faults check failed.

Cause
-----
The fault is planted in a copy of the project, and signoff builds nothing
itself. The copy kept the layout written before the patch, so the patched
script never ran.

Fix
---
The fault entry rebuilds the layout in its copy with make layout. The
patched core then gives 53.35 deg at tt and 52.88 deg at ss_cold.

Run
---
signoff run of the si_core configuration, faults check.

Noise bench: DC anchors of the held gates
=========================================

What failed
-----------
The noise bench holds the A fine sub-phase static, so the held coarse gates,
the B gates and gp need a DC path. With the 1 Gohm anchors of the loop bench
the estimate of integ1's sampled noise at tt was 153 nA in full rate, and
each anchor added about 12 nA of its own: its thermal noise on the gate
capacitance still reaches the pair from 1 kHz up. Raising the anchors to
1 Tohm removed that noise but lost the operating point to gmin, so the fine
pair's gm fell from 281 uS to 47 uS and the estimate to 73 nA, which was
wrong.

Fix
---
The anchors stay at 1 Gohm and are noiseless (``noisy=0``). The estimate is
151 nA at tt with the anchors adding 1.3 nA in all.

Run
---
``signoff sim signoff/bundledelta.toml noise --corner tt`` (schematic).

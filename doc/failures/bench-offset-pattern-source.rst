Offset bench: pattern source with its own power-up state
========================================================

What failed
-----------
To cut the run time of the offset testbench, its 3-bit counter of kit
standard cells (186 of its 693 MOSFETs) was replaced by a PWL source of the
pattern retimed by one kit flip-flop on the strobe. The first version read
2.760 uA on mismatch sample 1 at ss_cold, against 2.114 uA for the counter
with the same draws.

Cause
-----
The reading depends on the level at which y1 runs the pattern, by about
0.02 uA a clock for every uA of level, which is the leak of the cell at
ss_cold. The counter's bit powers up from the operating point and
alternates from there, and its pattern began on the first clock after the
start. The flip-flop powered up in the other state and the source began the
pattern one clock later, so y1 ran the window 30 to 50 uA higher.

Fix
---
The flip-flop is held in reset through the operating point, so the bit is 1
in the first A half as the counter's was, and the source changes midway
between the strobes of halves 10 and 11, so the pattern reaches the first A
half after the start in either power-up state of clkgen. Sample 1 then read
2.117 uA, and its y1 at every clock agreed with the counter's within
0.03 uA. The flip-flop also moved after the blocks in the deck. Before, the
counter's devices took mismatch draws ahead of the blocks, so removing them
would have given every sample a new draw. The comparison runs kept the
counter after the blocks for that reason.

Run
---
Copies of the offset deck at ss_cold, mismatch sample 1 (seed 1), run by
ngspice in a scratch folder and read by scripts/offset_post.tcl: the
counter after the blocks, the flip-flop without reset, and the flip-flop
with reset.

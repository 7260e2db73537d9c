Offset bench: pattern source and the power-up state
===================================================

What failed
-----------
To cut the run time of the offset testbench, its 3-bit counter of kit
standard cells (186 of its 693 MOSFETs) was replaced by a PWL source of the
pattern retimed by one kit flip-flop on the strobe. Two versions read far
from the counter with the same mismatch draws at ss_cold.

.. list-table:: offset_ua at ss_cold, counter against the retimed source
   :header-rows: 1

   * - Sample
     - Counter
     - Retimed source
     - Difference
   * - 1, flip-flop without reset
     - 2.114
     - 2.760
     - pattern one clock later, first bit inverted
   * - 6, flip-flop with reset
     - 1.993
     - 0.898
     - clkgen powered up with the B half first

Cause
-----
The reading depends on the level at which y1 runs the pattern, through the
leak of the held state, and that level is set at power-up. In the first
version the flip-flop powered up in the other state from the counter and
the source began the pattern one clock later, so y1 ran the window 30 to
50 uA higher. In the second, the operating point of sample 6 put clkgen's
cell select in the other state. The half that comes first decides where y1
powers up (about +220 uA on mon1 against -220 uA), and the drift then
changes sign and size. The operating point picks that state by the path of
gmin stepping, so any change in the netlist can flip it for some samples.
The counter's deck gave the A half first in samples 1, 2 and 6.

Fix
---
The flip-flop is held in reset through the operating point, so the bit is 1
in the first A half as the counter's was, and the source changes midway
between the strobes of halves 10 and 11, so the pattern reaches the first A
half after the start in either state of clkgen. The deck also sets the cell
select high at the operating point (``.ic`` on xclk.csel), which starts
clkgen with the A half first in every sample. With both, samples 1, 2, 6,
25 and 29 read 2.118, 1.609, 1.994, 2.053 and 2.149 uA against the
counter's 2.114, 1.611, 1.993, 2.049 and 2.138 uA, and in samples 1, 2 and
6 y1 agreed with the counter's at every clock within 0.13 uA. Without the
set, sample 10 also powered up with the B half first and read
0.964 uA against 1.746 uA with it.

The flip-flop is placed after the blocks in the deck. The counter's devices
took mismatch draws ahead of the blocks, so removing them gives every
sample a new draw. The comparison runs had the counter moved after the
blocks for that reason.

Run
---
Copies of the offset deck at ss_cold, mismatch samples 1, 2, 6, 25 and 29,
run by ngspice in a scratch folder and read by scripts/offset_post.tcl: the
counter after the blocks, the flip-flop without reset, the flip-flop with
reset, and the flip-flop with reset and the cell select set. The samples of the
committed deck are from ``signoff sim signoff/bundledelta.toml offset
--corner ss_cold --samples 30``.

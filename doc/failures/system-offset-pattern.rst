Offset bench: DAC pattern against the cell select
=================================================

What failed
-----------

The offset bench first drove the DAC bit from a PWL source with the pattern
1001 0110, one bit a clock. clkgen has no reset, so its cell select powers up
in either state and the A half can be either half of the bench's clock. A PWL
bit cannot know which half is B, so in half of the power-up states it would
change in the A half and the DAC would see the pattern one half late. Holding
the bench's counter in reset until the start was no better, because the held
count gives a bit of 1 in every A half and y1 falls by 1 FS a clock until the
start, well past the range of the reading.

This was found by working through the bench before it was run. No run showed
it.

Fix
---

The bit comes from a 3-bit counter of kit standard cells clocked by the
strobe, so it changes in the B half exactly as the comparator's bit does. The
bit is the inverted parity of the count, which is the pattern. Before the
start only the lowest bit counts, so the DAC alternates and y1 stays within
1 FS of where it powered up. The upper bits are released at the first bitclk
rise after the start with the lowest bit low, which makes the pattern begin on
clock 1 or 2 after the start. The measurement script aligns on the first clock
from which every A-half bit follows the pattern, and fails when neither does.

Run
---

``signoff sim signoff/bundledelta.toml offset --corner tt`` (schematic, first
mismatch sample): the pattern began on the second clock after the start and
the script aligned on it.

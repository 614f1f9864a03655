Divider first cycle after reset one count off
=============================================

What failed
-----------

At tt the first headroom step (the fastest band's frequency) failed in every
ratio in build/runs/divider/tt, with a first output cycle of 15 input cycles
in mode 0. The other steps passed. In the ratio-change runs at tt and ff, an
event check failed in the chain that releases rst half an input period after
a clock edge, because that chain's first cycle was 15 in mode 1. In the
4 GHz run at tt, a release at the falling clock edge gave first cycles of 4
and 6 input cycles in mode 0.

Cause
-----

rst held the divide-by-2 output low directly. When rst fell while the input
clock was high, the second stage of the divide-by-2 had already evaluated,
so its output rose at the release rather than at the next clock edge, and
the first cycle was one input cycle short. A release close to the falling
clock edge left a partial pulse on the divide-by-2 output, which the
counter took in some stages and not in others. The counter's own correction
restored the count by the third output edge, within the two cycles allowed,
but the start depended on the release time.

Fix
---

The divide-by-2 now takes its reset from a clocked p-latch stage and an
inverter. The reset is asserted at once, and released only while the input
clock is low, one gate delay after its falling edge. The first rising edge
of the divide-by-2 output is then always at a rising clock edge, and the
first cycle after every release was exact in all three ratios and at the
three release phases of the bench (build/runs/divider/tt, 4 GHz run and
ratio-change runs). The counter and the mode latches keep the direct rst.

Phases sample with one rise in its window
=========================================

1. Failure
----------

The phases bench stopped at the ss_cold crossing (ss, 0.665 V, -40 C,
rscale 1.2, cscale 1.1, schematic netlists) with "need two rising edges for
a period". Mismatch sample 1004 oscillated normally at 3.998 GHz, and the
samples before it gave spacings of 29.07 to 33.38 ps.

2. Cause
--------

Each sample run measured a window of exactly two nominal periods at its
end. At 3.998 GHz two periods are 0.5 ps longer than the window, and the
rise of ph7 at 375.1 ps fell just before the window's start at 375.0 ps,
so ph7 showed one rise only. Any corner can meet this when a sample's rise
lands on the start of the window, so it is a flaw of the bench, not of the
phase buffers.

3. Fix
------

The window is a quarter period longer (MEASURE_CYCLES 1.75 in place of
1.5), so every phase shows at least two rises within the 0.2% frequency
tolerance of a sample. The window still starts in the second cycle after
the restart, where the spacings hold within 0.01 ps. Read again from the
stored runs, sample 1004 at ss_cold gives spacings of 29.75 to 33.20 ps,
and the other samples read again at ss_cold and ff_hot_low move by
0.002 ps or less. Run again with the longer window, the phases bench gives
the same worst spacing and duty to 0.01 at the other three crossings.

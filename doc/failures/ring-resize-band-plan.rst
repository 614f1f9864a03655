Band plan lost when the ring was resized for noise
===================================================

1. Failure
----------

The ring cell was first scaled by eight for its jitter budget: 48-fin input
pair, 32-fin cross-coupled pair, 32-fin fixed loads with their gates at vss,
8-fin vctrl devices and band capacitors of 3.2 fF a unit. Single clock
generator runs (one band and one vctrl level each, schematic netlists) gave
the following at wire scale 1:

- tt, vctrl 0.35 V: band 63 at 13.69 GHz, band 0 at 1.60 GHz, 2.5 mW in the
  four cells.
- ff, -40 C: band 63 at 20.6 GHz (vctrl 0.20 V).
- ss, 125 C: band 0 at 0.80 GHz (vctrl 0.465 V).

The bank spanned 8.5:1 at one vctrl, against the 4:1 that the corners need,
and the half-unit step at the fast end (1.6 fF on about 13 fF of fixed node
capacitance) would have been near 12% of the frequency, more than half of a
band's span.

2. Cause
--------

Scaling every device and capacitor by eight leaves the wire and converter
loads behind, so the fixed capacitance of a ring node is a smaller part of
it than before. The ratio of the slowest to the fastest band grows, and the
least significant step at the fast end grows with it.

A twice-length input pair was also tried, for its flicker noise. It slowed
both ends alike (band 63 at 11.7 GHz at 0.20 V, band 0 at 1.19 GHz at 0.50 V
at tt), so the bank ratio stayed near 10:1.

3. Fix
------

Each ring node now carries a fixed 9 fF capacitor, the band unit is 2.3 fF
with a half-unit least significant bit, the switches have 4 fins a unit, and
the loads are 24 fins. The fixed capacitor sets the fastest band: band 63 at
ss with doubled wires runs at 4.48 GHz at 0.20 V. The unit sets the slowest
band: band 0 at ff, -40 C runs at 2.91 GHz at the top of the window with a
2.2 fF unit, and 2.3 fF gives more margin. The input pair stays at minimum
length, and the cross-coupled pair and loads take twice the minimum length.
The steps of the way were:

- 18 fF fixed, 2.4 fF unit, 24-fin loads: band 63 at ss with doubled wires
  ran at 2.94 GHz at 0.20 V, far below 4.0 GHz.
- 9 fF fixed, 1.9 fF unit: band 0 at ff ran at 3.15 GHz at the top of the
  window, above 3.0 GHz.
- 9 fF fixed, 2.2 fF unit: 2.91 GHz at ff, 4.48 GHz at ss with doubled wires.

The ring bench results of the final sizes are in ring-band-overlap-ss.rst.

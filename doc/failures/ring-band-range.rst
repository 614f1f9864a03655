Band range against the corners
==============================

1. Failure
----------

With 0.22 fF band units and 3-fin loads, the ring covered about 1.6 to
10.4 GHz at tt, but only while vload was still ramping from 0 V in the first
tuning runs. Once vload started settled, 4.0 GHz sat near band 24 at tt and
band 30 at ss, too close to the fastest band for doubled wires at ss. With the
loads raised to 5 fins and 0.3 fF units, the slowest band at ff, -40 C still
ran at 3.25 GHz at the top of the window, so range_low failed at ff.

2. Cause
--------

The spread between ss, 125 C and ff, -40 C is about 2.5:1 for this ring,
wider than the 0.7 to 1.3 of typical that the plan assumed. The first tuning
decks also started vload at 0 V behind a 13 ns divider time constant.

3. Fix
------

Input pair 6 fins, cross-coupled pair 3 fins, fixed loads 5 fins, and band
units of 0.4 fF. The tuning decks start vload at its settled level. The ring
bench at ff then gave cover_low_ghz = 2.75, and at tt 1.62 to 9.84 GHz
(schematic, wire scale 1).

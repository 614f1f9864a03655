Ring bench over 80 CPU minutes a corner
=======================================

1. Failure
----------

The ring bench took about 80 CPU minutes a corner and wire scale, and 48 to
over 60 minutes of wall time at ss in whole sign-off runs, against the 3 CPU
minutes of the plan. With 64 bands in the same form it would take twice
that.

2. Cause
--------

Every band and vctrl level was its own run, started cold from one
differential state, and measured from the second half of seven cycles at a
deliberately low frequency guess, so most runs were two to three times
longer than needed. The twelve start-up runs held 8 ns each. The clock
generator costs about 7 to 10 ms of CPU per simulated picosecond at the
1 ps maximum step.

3. Fix
------

The bench now runs eleven bands in one deck. Each band is stepped through
the window ends and the three presets with smooth band and vctrl sources,
in alternating directions so that a band change never moves vctrl. The ring
settles within half a cycle of a step, so each level is held for one and a
quarter cycles, and its frequency is read from the rising edges of the eight
phases over the last half cycle (ph k to ph k+4 is half a period in the
symmetric ring, and the four intervals must agree within 1%). Three anchor
bands (63, 31, 0) are run first, and their periods give the hold times of
the others by interpolation in the band code, with a 10% margin. The decks
use KLU, which is about 25% faster here than the default solver. A start-up
run lasts 1.5 ns plus three periods of the band at its preset.

A first version of the bench read each level after 3/8 of a cycle. At tt it
gave two readings that had not settled (band 30 at the top of the window and
band 47 at the bottom, each 0.1 to 0.25% off), which showed as gain ratios
near 2 against 1.5 to 1.7 for their neighbours. The reading now starts 5/8
of a cycle after each step, and the intervals must agree within 1% instead
of 3%.

The following table gives the ngspice CPU time of the final bench, as the
bench prints it, on a machine shared with other runs.

============  =============  ===============================
Corner        CPU (min)      Simulated time (curves, starts)
============  =============  ===============================
tt            18.6           167 ns, 41 ns
tt, wires 2   26.0           173 ns, 42 ns
ss            35.7           297 ns, 56 ns
ss, wires 2   39.7 + 3.3     307 ns, 56 ns
ff            15.8           99 ns, 34 ns
ff, wires 2   20.6           103 ns, 34 ns
============  =============  ===============================

At ss with doubled wires the curves and a first set of start-up runs took
39.7 minutes, and the start-up runs alone were run again (3.3 minutes) after
their window was corrected (ring-start-case.rst). The bench stays above the
plan's 3 minutes, because the 64 bands at five levels hold about 170 ns of
simulated time at tt and 300 ns at ss at the 1 ps step.

PFD and pump samples without an operating point
===============================================

What failed
-----------

In the whole sign-off run of the first closed loop, the pfdcp bench stopped
at tt on mismatch sample 12 and at ff on sample 14: ngspice found no
operating point ("Timestep too small; trouble with node xpfd_low.d2"), at any
of the looser tolerances the bench tried in turn, so static phase error was
measured at ss alone. Whether such a marginal operating point converges can
differ from one machine to another, so the row's outcome was not the same on
every machine that ran it.

Cause
-----

The PFD's reset delay (d2) and flip-flop nodes are bistable with both clocks
low, and three copies of the front end with every device shifted by a
mismatch sample make the DC solution nearly singular. The bench leant on
Newton iteration from scratch and on a list of tolerances to find it.

Fix
---

Every pfdcp deck now starts with a supply-ramp run: the supply rises with a
smooth 0.1 ns edge, both clocks are held low, and the run goes on to 10 ns
with ``uic``. Its last point, written as an ASCII raw file, holds every free
node by ``.ic`` for the operating point of the measured deck, so only the
devices' inner nodes are solved there. The list of tolerances is gone.

Run with the fix (pfdcp samples at tt, ss and ff, schematic netlists):
samples tt 12 and ff 14 now run (zero-charge offsets -1.85 to -0.19 ps and
7.2 to 9.1 ps over the three window levels). The nominal devices at ss give
4.088, 1.358 and -0.463 ps against 4.09, 1.359 and -0.4621 ps from the free
operating point, and the worst sample at ss (17) gives 20.45 ps in both.

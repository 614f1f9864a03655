Divider held states without an operating point at ff
====================================================

What failed
-----------

The first form of the divider bench's held starts set each state by .ic on
the storage nodes and let ngspice find the operating point before each run,
one reset and tran for each state in one ngspice process. At tt and ss every
operating point converged. At ff (0.735 V, -40 C) the bench stopped on
"Transient op failed, timestep too small" after gmin stepping, source
stepping and the transient operating point had all failed. At the default gmin
one state of the first deck failed (ratio 12 from ck2 1, counter 1111,
select latch 10), and with gmin at 1e-11 82 of the 156 states with ck2 high
failed. That state converged when run on its own, another failed on its own
and converged in the chain, and a chain of 2 ps runs converged for every
state.

Cause
-----

At -40 C the divider's dynamic nodes between two off devices (here the
first stage of the last counter flop) are tied down by little more than
leakage, and the solution is nearly singular, as in
doc/failures/divider-ff-operating-point.rst. Whether the solver reaches it
depends on where it starts, which the runs before leave behind.

Fix
---

Each state is now held by B sources, one on each storage node, that pull it
to its level with 10 mS while a hold signal is high and carry no current
once it is low. The clock is stopped low for the 40 ps of the hold (200 ps
at the start of a deck, from zero volts), so every other node settles to
the held state from where the run before left it, and the run then goes on
for three input cycles. All runs of a deck are one transient from uic, with
no operating point to find. The bench ran at tt, ss and ff with every start
and change dividing correctly (datasheet, section 5.3).

PFD and pump bench with the retimer: supply ramp stopped
========================================================

1. Failure
----------

When the pfdcp bench was changed to take its feedback from a retimer, as in
the core, in place of a copy of the reference buffer, the supply-ramp run of
the nominal devices stopped at tt on "Timestep too small; time = 3.896e-10
... trouble with node ref_in" and wrote no end state.

2. Cause
--------

The retimer is a TSPC flip-flop. With its clock held low its qb node is
left floating, and over a 20 ns settling run it leaks towards mid-rail, so
the retimer's output (the PFD's fb input) would not start low. The tap clock
is therefore held high between the measured cycles, where qb is driven from
yn. In the ramp run that clock source stood at 0.7 V from time zero while
the supply rose from 0 V, and the run stopped at 0.39 ns. With the same
source held at 0 V the ramp ran to its end.

3. Fix
------

In the ramp run every clock source held above 0 V rises with the supply,
by the same tanh expression. The settling and measured runs keep the tap
clock high. Every start is checked for a low feedback input as well as for
a PFD in its reset state, so a retimer that leaves its output high or at
mid-rail stops the bench.

Run with the fix (pfdcp bench at tt on 58256d8, schematic netlists): every
ramp and settling run of the nominal devices, the idle deck and the 30
mismatch samples reached its end, with the retimer's qb at 0.6998 V and fb
at 2 uV after the nominal ramp. The nominal zero-charge offsets at the PFD
inputs are -0.27, -1.77 and -0.59 ps over the window levels, with a
feedback path skew of 24.6 ps, and the worst sample (seed 3) gives
9.688 ps.

PFD and pump bench with the retimer: supply ramp
================================================

1. Failure
----------

When the pfdcp bench was changed to take its feedback from a retimer, as in
the core, in place of a copy of the reference buffer, its supply-ramp run
failed in three ways before the bench gave a figure.

- With the tap clock held at 0.7 V while the supply rose, the nominal ramp
  at tt stopped on "Timestep too small; time = 3.896e-10 ... trouble with
  node ref_in".
- With the tap clock rising with the supply, the nominal ramp at ff stopped
  the same way at 0.35 ns. Without the retimer it ran, and with it at a 5 ps
  maximum step in place of 10 ps it ran too.
- At 5 ps the ff ramp ended with the low copy's PFD holding dn high, so the
  bench stopped on its start check.

2. Cause
--------

The retimer is a TSPC flip-flop, and every static level of its clock leaves
one of its nodes floating. With the clock held low, qb floats and leaks
towards mid-rail over a 20 ns settling run, so the PFD's fb input would not
start low. With the clock held high from the start of the ramp, x has never
been precharged, yn leaks up to about 0.37 V at ff, and qb is pulled low
through the clocked stack. The retimer's output then rose to 0.70 V between
0.35 and 0.46 ns, once the PFD was powered, and set its dn flip-flop.

3. Fix
------

The settling and measured runs hold the tap clock high with the divider
output low, where yn is pulled low through x and qb is driven high. The ramp
run keeps the clocks low while the supply rises, wakes the tap clock at
0.6 ns with the divider output low, so the retimer captures a low output,
and ends with one reference edge and one feedback edge at 0.9 ns. The PFD
then holds both up and dn and resets, whatever the supply's rise left in
it, and the pump settles from that cycle in the settling run. The ramp runs
at a 5 ps maximum step. Every start is checked for a low feedback input as
well as for a PFD in its reset state, so a retimer that leaves its output
high or at mid-rail stops the bench.

Runs with the fix (nominal devices, mismatch seed 0 and the idle deck at tt,
ss and ff on ee35ba2, schematic netlists): every run reached its end and
every PFD started reset. The nominal zero-charge offsets at the PFD inputs
are -0.26, -1.77 and -0.58 ps at tt, -0.75, -1.46 and -2.34 ps at ss and
0.11, -0.73 and -0.65 ps at ff over the window levels, with feedback path
skews of 24.6, 33.2 and 18.9 ps, and the idle current is at most 0.016,
0.55 and 0.037 nA.

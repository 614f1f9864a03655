Ring gain over the control window
=================================

1. Failure
----------

The first ring cell tuned with a PMOS load on vctrl alone. Current sweeps of
one-fin devices at 0.35 V drain bias showed that over the window (vctrl 0.20 V
to vdd - 0.20 V) the gate drive falls from 0.5 V to 0.2 V, below threshold for
rvt, lvt and slvt alike. The current slope of a slvt device varied 3.6:1 at tt
and about 7:1 at ff, -40 C, so a band's gain could not stay within 2:1.

2. Cause
--------

At 0.7 V no flavour keeps strong inversion with 0.2 V of gate drive.

3. Fix
------

The vctrl part of the load is now a slvt PMOS pull-up (gain highest at the
low end of the window) together with a long NMOS current steal on the same
output (gain highest at the high end). The sum is close to linear. A
varactor on vctrl was tried first and tuned only at the top of the window,
because the output low level sits near 0.1 V.

4. Runs
-------

Prototype sweeps at tt, ss and ff in build/runs/ring (sweep.py). The ring
bench now prints each band's gain ratio; at tt the largest was 1.22 and at ff
1.36 (ring bench, schematic, wire scale 1).

Band search of the phases bench lands far from 4.0 GHz
======================================================

1. Failure
----------

The first phases bench took its band and vctrl from the ring bench's band search. At tt it chose
band 21 at 0.335 V, where the settled bench ran at 3.31 GHz. Two secant steps on vctrl then stopped
at the window edge (0.20 V) at 3.67 GHz, and the bench failed its 1% frequency check.

2. Cause
--------

The search decks start with ``uic`` and feed vload from a resistive divider with 1 pF on it, so
vload starts at 0 V and settles with a time constant of about 13 ns. The tuning curves are read
during that ramp, while the PMOS loads are stronger than in operation. The phases bench holds
vload at 0.15 vdd from the start.

3. Fix
------

The phases bench finds the band with its own settled runs. A five-step binary search on the band
at the middle preset is followed by secant steps on vctrl inside the control window, moving one
band when a window edge is reached. Every step is a 20-cycle settling run, and the last one also
gives the state that the mismatch samples start from.

4. Runs
-------

The failing run was ``MINOCTA_CORNER=tt python3 benches/phases.py`` with the search decks in
``build/runs/phases/tt/search``.

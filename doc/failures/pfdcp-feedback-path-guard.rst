pfdcp bench with doubled wires at ss
====================================

What failed
-----------

The pfdcp bench at ss with doubled wires (``MINOCTA_CORNER=ss
MINOCTA_WIRE_SCALE=2 python3 benches/pfdcp.py`` on commit 92be612) stopped
with "fb_low does not follow its source edges" and gave no figure. The
nominal devices' feedback path, from the tap clock edge through the retimer
to fb at the PFD, took 72.1 ps, and the reference path 27.6 ps.

Cause
-----

The path skew check took a PFD input's rise as its source edge's only when
it came within TAP_LOW (60 ps) of it. That bound is the tap clock's low time
before the edge, which has nothing to do with the path's delay. At ss with
wire scale 1 the feedback path took about 59 ps, already close to it, and
the doubled wires pushed it over.

Fix
---

A rise now belongs to its source edge when it comes after it and within half
the least spacing of the source edges (200 ps and more in the bench), which
still rejects a missing, early or borrowed edge. The figures at wire scale 1
are unchanged, because the check only rejects runs and every run at wire
scale 1 passed it. The nominal devices' measured path skew (43.75 ps at ss
with doubled wires) replaces the 25 ps at which the tap clock is placed, as
before, so the offsets at the PFD are -21.25, 18.75 and 58.75 ps. They
bracket every sample's zero-charge point, the worst of which lies 16.27 ps
from zero (pfdcp bench at ss with doubled wires on commit fba0ff2).

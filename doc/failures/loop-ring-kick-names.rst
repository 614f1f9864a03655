Loop bench's ring start held nodes that do not exist
====================================================

What failed
-----------

The loop bench's ring start holds four ring stage outputs at vdd and 0 at
its first point, so the ring starts from one state of its oscillation. The
names it gave (``xcore.xclockgen.xring.r0`` and so on) are not nodes of the
core: the ring's outputs r0 to r7 are nets of the clock generator
(``xcore.xclockgen.r0``), as the bench's own drift check names them.
ngspice printed "IC on non-existent node ... ignored" for each, in every
ring start of every corner, and the ring started from the operating point's
imbalance alone (seen in the ring_start_uic log of make loop at ff on
45e5f8f).

Cause
-----

The names carried the ring instance's own path inside the clock generator
instead of the clock generator's nets that the ring drives.

Fix
---

The kick's nodes are one table, ``RING_KICK`` in benches/loop.py, named as
the drift check's ``RING_STAGE`` names them, and a test checks each against
the ring's ports on ``Xring`` in spice/clockgen.sp and that each pair is
complementary. The operating-point ring start still fails at tt, ss and ff,
and the uic start now begins from the held state; the lock and model rows
of the whole sign-off run of 6fc9883 were met with it.

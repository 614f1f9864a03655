Wires between blocks in the vctrl load and feedback delay decks
===============================================================

What failed
-----------

The model bench's feedback delay deck (ring, divider, retimer and PFD) and
its vctrl admittance deck (pump, follower, bias and filter) instantiate the
leaf cells as the core does, but left out the 1 fF times wire_scale that
spice/core.sp places on every net between blocks. The leaf cells' own wires
followed wire_scale, so the decks looked right at wire scale 2 while the
feedback path missed its wires on tap7, the divider output and fb.

The following table gives the delay from the ring edge to fb at the PFD at
tt in mode 0 (band 41 at 0.3715 V for wire scale 1, band 43 at 0.3972 V for
wire scale 2, single runs of the feedback deck on commit fba0ff2).

==========  ==========================  ========================  ==========
Wire scale  Without the wires between   With the wires between    Difference
            blocks (ps)                 blocks (ps)               (ps)
==========  ==========================  ========================  ==========
1           52.33                       59.03                     6.70
2           58.36                       71.81                     13.45
==========  ==========================  ========================  ==========

The delay without them at wire scale 1 is that of the sign-off run of
f365613 (52.33 ps), so the run reproduces it.

Fix
---

Both decks now place the core's wires on each net they share with the core
(minocta/vload.py), and a test checks every such net against spice/core.sp
at both wire scales. The 13.45 ps cost about 0.05 degrees of phase margin
at the highest crossover, 9.6 MHz. The figures of the sign-off run at wire
scale 1 were made without them. The model bench at wire scale 1 with them
(``MINOCTA_CORNER=X python3 benches/model.py`` on commit da34d32, model)
gives the figures in the following table, which the next sign-off run
should repeat.

======  ======================  =======================  ===========
Corner  Feedback delay (ps),    Phase margin (deg),      Jitter (ps)
        without and with        without and with         with
======  ======================  =======================  ===========
tt      56.33, 63.04            57.48, 57.46             2.91
ss      70.75, 80.80            56.28, 56.25             2.98
ff      46.20, 50.71            56.78, 56.77             2.21
======  ======================  =======================  ===========

The crossovers and lock times do not move.
The noise budget takes the feedback delay from the same deck, so its next
run will see the longer delay too, while model/filter.spice is left as it
was sized.

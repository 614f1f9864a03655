Band overlap lost at the fast end at ss
=======================================

1. Failure
----------

The ring bench at ss (0.665 V, 125 C, wire scale 1) gave band_overlap_pct =
-9.3: bands 26 and 27 leave a gap between 4.42 and 4.45 GHz. The 3.0 to
4.0 GHz range is still covered without a break (cover_low_ghz 0.98,
cover_high_ghz 4.42), so only the overlap row is missed.

2. Cause
--------

At ss the vctrl devices move each band by only 9 to 10% over the window,
while a binary capacitor step at the fast end of the band code is also about
10% of the frequency. At tt and ff the spans are 14 to 17% and the least
overlap is 14% (tt) and 31% (ff).

3. Fix proposed at the first attempt
------------------------------------

More vctrl authority (a 2-fin slvt pull-up, a shorter current steal) would
widen every band, at the price of a higher oscillator gain and a new filter
from the noise budget. The row stayed in signoff/pending with its figure.
This was the first recorded attempt on this row.

4. Second attempt: 64 bands on the resized ring
-----------------------------------------------

The ring was resized for its jitter budget (ring-resize-band-plan.rst) and
the bank took a sixth, half-unit bit, so that a step at the fast end is a
small part of a band's span. The vctrl devices were scaled with the rest
(8 fins each), and the bands came out about twice as wide as before. The ring
bench (schematic, 64 bands at the window ends and the three presets) gave the
following at ss, 0.665 V, 125 C.

===========================  ============  ============
Figure                       wire scale 1  wire scale 2
===========================  ============  ============
cover_low_ghz                0.834         0.817
cover_high_ghz               4.714         4.481
band_overlap_pct             85.5          85.5
preset_overlap_pct           83.9          83.9
middle_step_pct              17.4          17.4
band for 4.0 GHz, vctrl      59, 0.326 V   62, 0.336 V
===========================  ============  ============

A band spans 19 to 22% of its middle frequency over the window at ss with
doubled wires, and the largest step between adjacent bands is 3.3%, so every
step is under a fifth of the narrowest span. The row passes at ss at both
wire scales in this attempt. The loop has not been run on the new ring.

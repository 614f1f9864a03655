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

3. Fix, not yet made
--------------------

More vctrl authority (a 2-fin slvt pull-up, a shorter current steal) would
widen every band, at the price of a higher oscillator gain and a new filter
from the noise budget. The row stays in signoff/pending with its figure until
that change is made and the loop is run again on it. This is the first
recorded attempt on this row.

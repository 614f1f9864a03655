Tuning curves before vload settles
==================================

What failed
-----------

The band search at the middle preset and the tuning curve of the same band
disagreed by up to 15% (band 18: 3.95 GHz against 3.54 GHz at 0.35 V), and the
oscillator gain from a plus and minus 20 mV step came out as -8.8 GHz/V
(build/runs/noise/tt, first slope run). Within every level the frequency
fell by about 0.4% a cycle.

Cause
-----

The clock generator deck of minocta/ringsim.py sets vload with an 85k/15k
divider and 1 pF, and starts every node not named in .ic from 0 V. vload
settles with a time constant of 12.75 ns, far longer than a level.

Fix
---

The clock generator deck now starts vload at its divider level
(``VLOAD_FRACTION`` in its .ic), and the budget's own oscillator runs drive
vload from a source at the same level. The search and the curves then agree
to 0.1% (build/runs/noise/tt, search and curves).

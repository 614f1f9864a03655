Jitter over its limit from the ring and vload
=============================================

What failed
-----------

The budget estimates 6.0 ps of jitter (10 kHz to 100 MHz) at tt, mode 0,
against a limit of 5 ps (model/noise_budget.py, build/runs/noise/tt). The
ring gives 4.9 ps and the noise of vload from the bias divider 3.2 ps, against
a first-cut budget of 1.5 ps for the ring.

Cause
-----

The ring nodes carry 6.0 fF, so q_max is 4.2 fC, and the free-running phase
noise is -74 dBc/Hz at 1 MHz, mostly thermal (the 1/f^3 corner is 118 kHz).
The ring's frequency moves by 18 GHz per volt of vload, ten times its gain
from vctrl, and bias filters
vload with 1 pF behind 12.75 kohm, a pole at 12.5 MHz, so the divider's noise
reaches the ring above the loop bandwidth. The loop can't remove either,
because the noise crossing lies at 58 MHz.

Fix
---

Not fixed in the budget, which reports the estimate. For its 1.5 ps the
ring's phase noise must fall by about 10 dB, which takes more node charge and
current. vload needs its pole well below the crossover, or a far smaller
source resistance, so that the loop removes its noise.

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

Jitter by source
----------------

The following table gives the jitter of each source of that run at the
output, integrated from 10 kHz to 100 MHz at fc = 11.3 MHz, against the
first-cut budget. The ring's gain from vload was -18.1 GHz/V (runs load_low
and load_high).

===================================  ============  ============
Source                               Jitter (ps)   Budget (ps)
===================================  ============  ============
Ring, 4 cells with band loads        4.93          1.5
vload from bias                      3.18          (in bias)
Charge pump, follower, bias          0.96          0.8
Refbuf and PFD                       0.08          (with pump)
Loop filter resistor                 0.67          0.8
Reference                            0.15          0.2
Retimer                              0.07          0.3
Converters and phase buffers         0.02          0.3
Total, root sum of squares           5.99          2.0
===================================  ============  ============

Loop and model benches stopped at ff after the filter resize
============================================================

What failed
-----------

In the whole sign-off run of 23d41b5, after the noise budget moved the
filter to 15.18 kohm, 5.433 pF and 266.0 fF, two runs at ff stopped in
ngspice, so their benches gave no figures:

- the loop bench's charge ramp (the supply ramp of the pump-charge deck)
  with "Timestep too small" at 0.83 ns on the retimer's clock (fb_clk), at
  the 5 ps maximum step of the ramp;
- the model bench's front-end run at ff with doubled wires, whose operating
  point failed with both the default solver and KLU ("trouble with node
  ref_in").

Both had run in the sign-off run of 89bef2d, with 14.80 kohm. The circuit
did not change, only the filter values the decks take.

Cause
-----

The ASAP7 models stop on their time step or lose the operating point for
some parameter values and not for their neighbours, as already seen for the
front end at ff at 14.15 kohm (doc/failures/model-front-end-operating-point.rst).

Fix
---

The charge ramp runs again at 2 ps and then 1 ps when it stops. The failing
ramp ran to its end at both steps. The front-end run, after the KLU attempt,
runs again with 1 Tohm on every node (.option rshunt=1e12, as the pfdcp decks
use), which found the operating point of the failing deck. The shunts carry
at most 0.7 pA against the pump's 20 uA. Both fallbacks run only where the
first run fails, so every other run is unchanged.

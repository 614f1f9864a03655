Long-channel mirrors still settling at the end of the supply ramp
=================================================================

What failed
-----------

The first sizes tried against the pump current spread were 4 um bias mirrors
(128 and 256 fins) and 2 um pump NMOS mirrors with 8 fins a unit. With the
supply ramped up at 0.3 ns, the code-32 sink current at ss was 0.17 uA at
5 ns and 3.5 uA at 30 ns against 15.8 uA nominal (static bias, follower and
pump at mid window). The pfdcp deck holds the state at the end of its 10 ns
ramp, so its samples would have started with the pump current far from its
final value.

Cause
-----

The gate area of these mirrors is charged by the 10 and 20 uA bias
currents. On this kit the threshold mismatch depends on the fin count alone,
so a longer channel lowers the current spread only through a lower gm/Id,
and the settling time grows with the same gate area.

Fix
---

The bias mirrors use 1 um and the pump mirrors 640 nm with 4 fins a unit.
At ss these settle to 15.41 uA at 10 ns and 15.51 uA at 20 ns and after.
The pfdcp supply ramp now runs for 20 ns, and the code-32 current run goes
on to 40 ns, both with a 10 ps maximum step. A 20 ps step, which would have
kept the ramp's step count, stopped the ramp run of sample 0 at tt with
"timestep too small" at 0.34 ns, just after the supply edge. The remaining
spread is given in pump-current-spread.rst.

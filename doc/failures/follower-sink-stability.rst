Follower oscillation while the pump sinks from vrep
===================================================

What failed
-----------

In the pfdcp bench's code-32 current run of mismatch seed 11, with the
down switch held on, the follower oscillated at ss and tt. In a 6 ns run at a
1 ps step (the seed-11 deck at ss of the sign-off run of 297b07d, schematic
netlists) vrep swung from 224 to 407 mV with a period of about 0.87 ns, so
the printed icp_dn of that seed was a point on the swing.

Cause
-----

The output stage is an NMOS common-source device (N30) under a PMOS current
source (N31) of 40 uA. While the down switch is on, the unused up leg is
steered into the replica branch, which then draws its 20 uA out of vrep
through the pump. N30 is left with the rest of N31's current, and in the
slow samples it sits near its threshold (o1 at 0.21 V for seed 11 at tt), so
its gain and the pole splitting of the Miller capacitor collapse.

The loop gain was taken with the loop broken at the feedback input of both
pairs (N12 and N22 gates on a node fed from vrep through 1 H, AC injection
through 1 F), at the operating point of each code-32 current deck of the
sign-off run of 297b07d (tt, ss and ff, 30 mismatch samples, schematic
netlists). With the down switch on, seed 11 at tt has a DC loop gain of 148
against 1116 with the up switch on, a second pole near 200 MHz and its
crossing of unity at 8.4 GHz with 87 degrees of phase past -180. Over the 90
samples two are unstable (seed 11 at tt and ss) and four keep less than 45
degrees of margin.

Attempts
--------

1. C1 doubled and quadrupled (40 and 80 fF, seed 11 at ss, transient): the
   swing stayed (202 to 407 mV and 186 to 406 mV).
2. R1 raised from 3 to 8 kohm: seed 11 at ss settled, but seed 11 at tt kept a
   228 to 397 mV swing, and four samples at ff started to oscillate on the
   up side with a slowly growing swing (seed 23 from 26 mV to 70 mV in
   5 ns). The zero only moves the phase near crossover and does not restore
   N30's gain.
3. N30 widened to 32 and 64 fins: seed 11 at tt kept a negative margin
   (-85 and -84 degrees), because the device stays starved of current.

Fix
---

N31 now has 64 fins and carries 80 uA, so N30 keeps about 40 uA while vrep
gives a 20 uA leg to the pump. Over the same 90 operating points the least
margin is 81.9 degrees (seed 11 at ff, down side), and every sample keeps
more than 45 degrees. The follower takes 28 uW more at tt.

Ring start-up check stuck at a symmetric state
==============================================

1. Failure
----------

The first start-up check set all eight ring nodes high, or all low, with no
other difference between them. At ss with doubled wires, the slowest band at
the high preset stayed still for 6 ns in both cases, and ring_start read 2.

2. Cause
--------

An all-equal start is a symmetric equilibrium that a noiseless simulation
never leaves, whether or not it is stable. It is also not the state of the
review case, in which both outputs of a stage are equal and the stages
alternate high and low.

3. Fix
------

The check now starts from both alternating common-mode states, with a 2 mV
differential offset on the first stage (about the kT/C noise of a ring node),
and from a supply ramp. All cases then oscillated at ss with wire scale 1 and
2 for the slowest and fastest bands at the high preset, so the cross-coupled
pair breaks the common-mode state and no start switch is needed.

5. Second failure
-----------------

With the check corrected, the ring bench at ff, -40 C with doubled wires
found the ring held in both common-mode states for 8 ns with the slowest and
fastest bands at the low preset (ring_start = 4). There the fixed loads and the
slvt vctrl pull-up are strongest, and the 3-fin cross-coupled pair could not
pull an output pair out of the high state. The pair is now 4 fins, with the
fixed loads raised from 5 to 6 fins to keep the band plan. Both cases then
oscillated at ff with doubled wires, and band 20 at tt still ran at 4.10 GHz
at the middle preset. The ring bench at every corner carries the check.

6. Third failure
----------------

When the start-up runs were shortened to a settling time plus a few periods
of the band, the check counted every rising edge of ph0 in the last three
periods. At tt the slowest band at the high preset, started by the supply
ramp, gave one short first cycle there (0.34 ns against 0.63 ns) and was
counted as not oscillating, although it ran at its tuning-curve frequency
from the next edge on. The check then took the frequency from the last three
rising edges, which must lie within 5% of the tuning curve. At ss with
doubled wires the slowest band at the low preset, started by the supply
ramp, still read as a failure: the ring left the symmetric state of the ramp
only at about 2 ns and ran at 1.0 GHz from 2.5 ns on, so the last three
periods of a 4.5 ns run held two rising edges. The runs now settle for 2 ns
and then run four periods of the band, and the last three edges inside those
four periods decide.

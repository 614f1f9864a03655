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

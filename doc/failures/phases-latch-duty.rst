Converter latch holds duty off 50%
==================================

1. Failure
----------

The first converter was a set/reset latch. An NMOS on each input (2 fins) pulled one side of a
cross-coupled inverter pair low on the rising edge of a or b, and an inverter on one side gave the
output. With the 4 GHz PWL stand-in for the ring (60 ps rise, 30 ps fall, 2 kohm source) the
buffered output held a duty of 51.9% at tt, 52.5% at ss and 51.4% at ff, whatever the edges of the
input.

2. Cause
--------

One output edge follows the input NMOS directly, and the other needs the latch inverter to flip the
side that drives the output, so the high time is one inverter delay too long. A stronger latch
PMOS centred the duty but made every flip a ratio fight with the input NMOS. A 30 mV threshold
shift on those two devices then moved the duty by 4%, and a 25-sample mismatch run gave a sigma of
0.70% at tt.

3. Fix
------

The latch was replaced by an input inverter on each of a and b, driving the two sides of a weak
cross-coupled inverter pair. Each output edge is then the average of a rising edge of one input
and the falling edge of the other, which gives 50% by symmetry. With the same stand-in the duty was
49.9% at tt, 50.2% at ss and 49.8% at ff, with a mismatch sigma of 0.56%.

4. Runs
-------

The decks are in ``build/runs/phases/scratch`` (``dts1.cir`` for the latch, ``dts3.cir`` for the
inverter pair and ``mc.py`` for the mismatch samples).

Loop gain and pump code after the ring resize
=============================================

1. Failure
----------

On the resized ring (about 2.9 GHz/V against the 1 GHz/V of the plan) the
model bench gave a lowest crossover after trim of 5.6 to 6.25 MHz at tt, ss
and ff against 6 MHz, with nominal crossovers of 7.0 to 7.3 MHz and pump
codes of 11 and 12. Code rounding then reached 4.2% in mode 2, against the
1.5% of the trim budget.

With the filter resized, the first choice of crossover (8.9 MHz, the top of
the range the noise budget allows) gave a worst margin of 54.85 degrees at
ss, against 55.

2. Cause
--------

The filter (37.5 kohm at 20 uA) and TRIM's reset value of 128 were sized for
the first ring. The gain trim holds Icp Kvco / N at the value TRIM sets, so
the faster ring took a code near 11, and a 1024-cycle gain window doubled the
count difference again (about 190 counts).

The noise crossing lies near 24 MHz, above the range the trim budget allows
(7.7 to 8.9 MHz at tt), and the budget took the range's top edge. That edge
already holds the worst margin at 55 degrees, so the model bench's own gain
factors at ss took it under.

The noise budget's pump runs moved the current by the filter resistor alone,
which the bias replica follows, so all four runs gave about 20 uA. With the
planned 53 kohm the set level lay above vdd.

3. Fix
------

The bias replica is two filter resistors in series, so the replica voltage
equals Icp times filter_r (about 0.33 V). The noise budget sweeps the loop
gain over the trim budget's ends (0.79 to 1.24), moves the pump current and
resistor together at a fixed product, and takes the middle of the allowed
range in log terms when the noise crossing lies outside it. The gain window
is back to 512 cycles, where the resized ring gives 92 to 101 counts, and
TRIM resets to 190, so code 32 gives the budget's loop gain at tt.

Divider counter locked in a parallel cycle
==========================================

What failed
-----------

The first divide-by-6/7/8 was a plain four-bit Johnson counter whose first
input was ``not ((q3 and a) or (q4 and b))``, with the mode bits ``a`` and
``b`` choosing the terminal count. An enumeration of its 16 states in each
mode (the next-state function run for 40 half-rate cycles from every state)
showed that 8 states in the divide-by-8 mode and 4 in the divide-by-6 mode
never reach the counting cycle. From those states the output rose every 2 or
3 half-rate cycles, so the divider would have run at the wrong ratio
indefinitely after an upset or a start without reset.

Cause
-----

A Johnson counter has a second, disjoint cycle of states in which the
pattern of ones is split. Nothing in the plain feedback leaves it. The
divide-by-7 mode, whose feedback is a NOR of two bits, was the only one that
corrected itself.

Fix
---

The third stage takes ``q2 and (q1 or q3)`` instead of ``q2``. The
enumeration, repeated over every function of three bits for the first,
second and third stage, found six single-stage changes that keep the three
counting cycles and divide correctly from the third output edge on, from
every state in every mode. This one needs the fewest gates. It costs two NAND2 gates and an inverter on a
half-rate path. rst still forces the state 0000.

A run at tt outside the testbench (build/runs/divider/illegal) started the
divider with ``.ic`` on the counter outputs from 0100 in mode 0, 1010 in
mode 1 and 0101 in mode 2. Each divided correctly from its first output
cycle.

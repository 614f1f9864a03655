Transistor run not settled to 100 ppm in 32 cycles
==================================================

1. Failure
----------

In the loop bench's transistor run at tt (signoff run, schematic), the phase
error over the last 16 of 32 reference cycles stayed within 23.2 ps, so
lock_typical is met, but the mean output frequency was 260 ppm off 4.0 GHz,
and lock_typical_frequency is missed. At ss and ff the runs gave 256 and
296 ppm, and at ss with doubled wires the phase error reached 36.5 ps. The
phase error rose from the 20 ps step to 27 ps by cycle 11 and then fell by
about 0.7 ps a cycle to 7.6 ps at cycle 32 (doc/plots/lock_transient.png).

2. Cause
--------

The run does not start at the transistor loop's own lock point. vctrl at the
reference edges rose from 0.294 V to 0.300 V over the run, while the
behavioural settling run and a pump-off transistor run both put 4.0 GHz at
0.293 V. With the pump running, the transistor ring runs about 14 MHz faster
at the same vctrl than with the pump disabled. Where this comes from (vctrl
ripple at the ring's gates, charge injection, or bias coupling) has not been
found. The slow tail then follows the filter zero at 2.5 MHz, a time
constant of about 16 reference cycles.

3. Fix, not yet made
--------------------

Either find the pump-on offset and start the transistor run at the true lock
point, or run the transistor loop for about 64 cycles, which costs another
20 CPU minutes a corner. This is the first recorded attempt on the rows
lock_typical_frequency, lock_frequency and lock_frequency_wires2. The first
transistor runs (one from an earlier ring sizing that ran at 3.5 GHz, and one
started at the pump-off lock point) are described in the datasheet's
bring-up section.

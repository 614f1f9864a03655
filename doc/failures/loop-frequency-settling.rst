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

The run does not start at the loop's settled lock point, because vload is
not settled when the lock point is measured. vload comes from the bias
block's 100 kohm ladder with 1 pF, a time constant of about 13 ns, and the
switching ring gates pull its running average about 0.5 mV below the DC
operating point that the run starts from. The ring moves 16.8 GHz/V with
vload, so its frequency rises by about 8 MHz (0.2%) over the first 40 ns. A
pump-off run at a fixed vctrl of 0.2930 V showed 4.0016, 4.0067 and
4.0097 GHz over 4 to 12, 12 to 24 and 24 to 44 ns while vload fell from
105.54 to 105.08 mV (build/runs/offset, tt, schematic). The lock point is
measured in the first 9 ns, so the transistor loop starts about 0.2% fast
and then moves vctrl up by 6 mV, with the slow tail of the 2.5 MHz filter
zero, a time constant of about 16 reference cycles.

3. Fix, not yet made
--------------------

In the design, give vload a lower source impedance (a ladder of about
20 kohm) so that the ring's gate current moves it far less. That also cuts
the vload jitter of the noise budget. In the bench, measure the lock point
after vload has settled, or run the transistor loop for about 64 cycles,
which costs another 20 CPU minutes a corner. This is the first recorded attempt on the rows
lock_typical_frequency, lock_frequency and lock_frequency_wires2. The first
transistor runs (one from an earlier ring sizing that ran at 3.5 GHz, and one
started at the pump-off lock point) are described in the datasheet's
bring-up section.

4. Longer run
-------------

``make loop-long CORNER=tt`` ran the same bench with 64 transistor cycles
(schematic, 62 CPU minutes on an unloaded machine). Over its last 16 cycles
the phase error stayed within 2.3 ps and the frequency was 14.7 ppm off
4.0 GHz, with a spur of -74.3 dBc and 1.16 mW. Both lock rows are met at tt
by the longer run. The sign-off bench keeps 32 cycles until the vload fix is
made, because 64 cycles at every corner would take the whole CI run to about
100 minutes.

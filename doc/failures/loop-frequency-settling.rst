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

3. Fix in the bench
-------------------

The transistor run now starts from a settled state. A pump-off run of the
whole core, 70 ns long with the divider held in reset and the reference held
low, settles vload (five of its time constants), the bias and the ring at
the vctrl of the tuning curve. Every node voltage at its end is written out,
and each later run restarts from it with .ic on every node and no uic, so
the operating point with those nodes held also fixes the devices' inner
nodes. A restart reproduced the continuing run's ring edges to 0.004 ps at
tt. Two 3.5 ns frequency runs from that state find the lock point, first
along the band's tuning curve and then along the slope between the two
measured points, and vctrl and C1 are moved there together. The first-edge
run and the transistor run start from the moved state. The settling run
with the behavioural ring no longer feeds the transistor run, so the two
run side by side.

This is the second recorded attempt on lock_typical_frequency,
lock_frequency and lock_frequency_wires2, and the first one that changed
the cause. The design fix of vload itself (load gates to vss, no vload net)
is not made yet.

4. Result
---------

The loop bench with this start (``make loop`` at each corner, schematic, and
doubled wires at ss) gave the following figures over the last 16 of 32
transistor cycles. vload moved by less than 14 uV during each transistor
run, and the ring ran within 5 ppm of 4.0 GHz at the moved vctrl before the
pump was enabled.

==============  ==========  ========  ==========  ========
Corner          Phase (ps)  ppm       Spur (dBc)  Power mW
==============  ==========  ========  ==========  ========
tt              1.12        25.9      -70.0       1.16
ss              2.19        20.6      -72.7       0.86
ff              1.38        37.1      -67.8       1.64
ss, wires x2    3.19        14.2      -73.9       0.89
==============  ==========  ========  ==========  ========

The whole sign-off run gave the same figures. Every lock row is met at every
corner it names.

5. Longer run
-------------

Before the fix, ``make loop-long CORNER=tt`` ran the same bench with 64
transistor cycles (schematic, 62 CPU minutes on an unloaded machine). Over
its last 16 cycles the phase error stayed within 2.3 ps and the frequency was
14.7 ppm off 4.0 GHz, with a spur of -74.3 dBc and 1.16 mW.

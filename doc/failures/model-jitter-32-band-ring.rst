Model bench jitter over its limit on the 32-band ring
=====================================================

1. Failure
----------

The model bench was run at each corner (``make model CORNER=<corner>``,
wire scale 1) on the ring with 32 bands and a vload input, and on the bias
with its vload output. The schematic netlists and the filter of
``model/filter.spice`` were used as built. The following table gives its
figures. The crossovers and margins are over every calibrated mode and trim
case, and the jitter is that of the worst mode.

===============================  ==========  ===============  ==========
Figure                           tt          ss               ff
===============================  ==========  ===============  ==========
Pump code, modes 0, 1, 2         20, 21, 21  fails, 22, 22    21, 20, 20
Nominal crossover (MHz)          6.61 to     7.40 to 7.50     6.64 to
                                 7.64                         8.16
Crossover, all cases (MHz)       5.97 to     6.00 to 9.04     5.94 to
                                 9.05                         9.37
Lowest phase margin (degrees)    56.2        58.3             50.5
Jitter, worst mode (ps)          7.54 (0)    9.16 (2)         6.19 (1)
Ring                             5.87        7.81             4.91
vload                            4.64        4.61             3.69
Pump                             0.66        0.83             0.52
Filter resistor                  0.71        0.91             0.52
Reference                        0.11        0.12             0.12
Front end                        0.06        0.12             0.04
Retimer                          0.05        0.10             0.04
CPU time (minutes)               6.06        5.80             6.93
===============================  ==========  ===============  ==========

At ss, mode 0 does not calibrate. Bands 25 and 26 count 61 and 67 at the
middle preset, the tie keeps band 26, and band 26 still runs at 4.049 GHz at
the high preset (count 1036). The noise crossing lies above 60 MHz in every
mode at every corner, and no pump current within the measured range moves
it into 7.75 to 8.75 MHz. CPU time depends on the load of the machine, and
the three runs shared it with other work.

The jitter of every corner is above the specification's 5 ps.

2. Cause
--------

The ring and vload give most of the jitter. The ring had not been resized
for noise, and the noise of vload from the bias divider reached the ring
above the loop bandwidth (noise-jitter-limit.rst).

3. Fix
------

The ring was resized for noise and given 64 bands with its load gates on vss,
so it has no vload input (ring-resize-band-plan.rst), and the bias has no
vload output. The model bench now steps vctrl alone and searches the 64
bands as codes. It has not yet been run on the repaired circuits.

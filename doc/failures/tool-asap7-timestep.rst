Transient runs stopped by "timestep too small"
==============================================

1. Failure
----------

Clock-generator runs stopped with "Timestep too small" at a maximum step of
3 ps and more, at random points with 2 ps (one run at ff, -40 C), and most
often just after a breakpoint of a PWL or pulse source. ngspice returned an
error exit in these cases, but some runs ended early with exit code 0.

2. Cause
--------

The ASAP7 BSIM-CMG models fail to converge on some very small steps. The
sequence of steps depends on the source breakpoints and the stop time, so the
failure moves between runs.

3. Fix
------

Every transient uses a maximum step of 1 ps (minocta/spice.py), and the
benches drive time-varying inputs with smooth expressions (tanh edges) rather
than PWL or pulse sources. Every run is checked to reach its stop time.

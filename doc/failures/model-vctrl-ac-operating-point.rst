Model bench stopped at the slow and cold crossing in a vctrl admittance run
=========================================================================

What failed
-----------

The model bench at the ss_cold crossing (ss, 0.665 V, -40 C, rscale 1.2,
cscale 1.1, schematic netlists of c0c314f) stopped in the AC run of the vctrl
node for mode 0, band 48, code 33. ngspice found no operating point
("Timestep too small; frequency = 0: trouble with node ibias") and the bench
gave no figures. The same bench had run to its end at that crossing on
aad5ce9, before the follower and filter change.

Cause
-----

The bias cell's operating point at this supply and temperature is lost for
some pump codes and not for their neighbours, as already seen for the front
end at ff (model-front-end-operating-point.rst and
ff-ramp-and-front-end-start.rst).

Fix
---

An admittance run that stops is run again with 1 Tohm on every node
(.option rshunt=1e12), in minocta/vload.py admittance_run. The shunts carry
under 1 pA against the pump's microamps and 1e-12 S against the filter's
3e-7 S at 10 kHz, the lowest frequency of the sweep. The fallback runs only
where the first run fails, so every other run is unchanged. With it the model
bench at ss_cold ran to its end (lowest crossover 5.21 MHz in mode 1, the
case listed in signoff/pending, margin 55.75 degrees, jitter 2.87 ps).

Parallel noise runs in one folder
=================================

What failed
-----------

With two ngspice runs at a time in one run folder, a pump deck stopped with
"Unknown model type bsimcmg_va" and "Error on line 4" on the first device
(build/runs/noise/scratch/pp, pump_80u_dn). The same deck ran alone.

Cause
-----

``spice.run`` writes ``.spiceinit`` in the folder where it runs, and
``spice.includes`` writes ``header.spice`` there too. A run that starts
while the other is reading these files can find them empty, and then the
OSDI model is not loaded.

Fix
---

Every deck that runs beside another gets its own folder under the run folder
(``run_all`` in model/noise_budget.py, one folder per band in the band
search). The header is written once, before the runs start.

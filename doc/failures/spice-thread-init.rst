Two threads of one bench writing .spiceinit
===========================================

What failed
-----------

A pump mismatch study with two ngspice runs at a time from one Python process
stopped before its first run with ``FileNotFoundError`` on
``.spiceinit.<pid>`` in a fresh run folder. The pfdcp bench starts its runs
the same way, from a thread pool.

Cause
-----

``spice.write_once`` wrote a temporary file named after the process id and
then renamed it. Two threads of one process share that id, so the second
rename found the file already moved.

Fix
---

The temporary file name now also carries the thread id.

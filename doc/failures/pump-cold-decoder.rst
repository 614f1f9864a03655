Preset decoder without an operating point at ff
===============================================

What failed
-----------

The leakage check of the open preset switches in benches/pump_dev.py found no
operating point at ff (0.735 V, -40 C) with preset low
(build/runs/pump/ff/dev/leak_low.log). Every node of the loop filter came out
as NaN, for every psel code. The same check passed at tt and ss, and with
preset high at ff.

Cause
-----

With preset low, each NAND3 of the decoder leaves a stack node between two
off rvt devices. At -40 C their leakage is so small that the model returns
NaN for that node. The loop filter alone with ideal preset levels failed the
same way, and it converged once the NAND3 stacks were taken out.

Fix
---

The decoder and the pump's static inverters use lvt devices. The preset
switches stay rvt for low leakage, since they have no stack. The check then
converged at every corner, with 0.02 nA of leakage into vctrl.

Pump source current low at the top of the window
================================================

What failed
-----------

The first charge pump sourced 14.3 uA at vctrl = vdd - 0.20 V at ss, 10% below
its 15.8 uA nominal, and the sink lost 8% at 0.20 V (DC sweep with the
switches held, build/runs/pump/ss/dc).

Cause
-----

Each branch had the data switch and a static cp_en switch in series, both
4-fin lvt devices. Together they dropped 77 mV at ss, which left the PMOS
current source 0.12 V and pushed it out of saturation.

Fix
---

The cp_en gating moved into the switch drivers (a NAND and a NOR for each
pair), so one switch is left in each branch. The switches are now slvt with
8 fins (sink) and 12 fins (source). The source current at the top of the
window at ss is within 6% of nominal.

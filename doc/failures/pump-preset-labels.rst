Loop filter preset switches wired to the decoder
================================================

What failed
-----------

The first loop_filter netlist had no working preset switch. The operating
point of the preset check in benches/pump_dev.py (tt, wire_scale 1,
build/runs/pump/tt/dev/preset0.log) did not converge, and the netlist showed
the transmission gates connected to the NAND3 stack nets (en2b, k2a, k2b)
instead of vctrl and vpreset[2:0].

Cause
-----

The switch group was placed at the same coordinates as the last rows of the
decoder. xschem joins labels that sit on the same point, so the switch pins
took the decoder's nets.

Fix
---

The groups were moved apart, and the schematic was checked for any two
labels of different nets on one point before netlisting. The preset check
then held vctrl at 0.224, 0.350 and 0.476 V at tt, within 0.1 mV of the
ladder taps.

Monitor's hold capacitors outside the measured vctrl load
=========================================================

What failed
-----------

The first loop bench runs with the vctrl monitor in the core (make loop at
tt, ss and ff and at ss with doubled wires, on 62a4f37, schematic netlists)
read model_gain_ratio 1.306 at tt, 0.997 at ss, 1.098 at ff and 1.088 at ss
with doubled wires, against 0.95 to 1.05. Before the monitor the same row
read 1.061, 0.975, 0.948 and 0.961. Lock, spur and power stayed met (phase
error 0.99 to 1.74 ps, spur -65.2 dBc or less) and pump_slope read 0.964,
0.981, 0.943 and 0.960.

Cause
-----

Between comparisons the monitor's sampling switches are closed, so both
comparators' 20 fF hold capacitors sit on vctrl, 40 fF beside the filter's
92.5 fF. The noise budget sized the filter's capacitor from the vctrl
admittance of the filter, idle pump, follower and bias alone, and the model
bench measured its whole C2 the same way. The loop on transistors therefore
ran with about 38% more C2 than the model and the budget held.

Fix
---

The vctrl admittance deck (minocta/vload.py) holds the monitor with
mon_clk low, so the budget sizes the filter's capacitor from the whole
node and the model bench takes the monitor's load into C2. The switches'
on-resistance puts the hold capacitors' pole near 1 GHz, which bent the
admittance past the R, C1 and C2 fit's 2% (the first budget run with the
monitor stopped there). The fit therefore takes a series switch and hold
capacitor beside the filter when the plain fit misses, and counts the
capacitor in C2 when its pole lies at least ten times above the filter's.
At tt the node's C2 read 135.1 fF with the former 92.45 fF filter
capacitor. The noise budget
was run again (make budget), which wrote the filter file that the
sign-off run uses.

Second failure
--------------

The clean-clone sign-off run of ae216b4 stopped the loop and model benches
at every corner. The model bench's cell list in signoff/minocta.toml did not
hold the monitor, so its admittance deck had no vctrl_monitor subcircuit.
The loop bench's fit found the hold capacitors' pole at 930 MHz at tt and
620 MHz at ss, under ten times the filter's pole taken with C2 alone. The
cell list now holds the monitor, and the pole is judged against five times
the filter's pole with the whole C2, where the branch's phase is under
0.2 rad. The fit then reads 94.0 fF at tt, 102.9 fF at ss and 85.1 fF at ff
from that run's admittance data. A model bench run at ff then stopped on the
admittance deck's operating point, where the monitor's latches can hold
either state, and the deck now starts the monitor from its precharged state
(.nodeset). A later case at ff (mode 2, band 2, code 34) still stopped with
the pump's bias nodes unsolved. With 1000 Newton iterations for the
operating point in place of the default 100 (.option itl1) the same deck
solved, as the monitor bench's own search deck had needed at ff
(doc/failures/monitor-search-operating-point.rst), and the admittance deck
now carries that option.

Result
------

The refit did not bring model_gain back. make loop at tt on e367c2c, with
the monitor counted in C2, read model_gain_ratio 1.367 (phase error 1.70
ps, 6.8 ppm, spur -80.6 dBc, 3.02 mW, pump_slope 0.942). The monitor's load
is therefore not the whole cause of the change from 1.061. The rest lay in
the loop bench, which left the hold capacitors behind when it moved vctrl
on a restart and started the model at an instant of the ring's ripple on
vctrl (doc/failures/loop-monitor-hold-restart.rst).

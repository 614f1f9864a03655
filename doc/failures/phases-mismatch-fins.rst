Converter and buffer mismatch larger than the spacing row allows
================================================================

1. Failure
----------

With the real ring at tt (band 19, 3.98 GHz), the first sizing (input inverters 1-fin PMOS and
2-fin NMOS, 1-fin cross-coupled pair, 1-fin buffer input) gave these spreads over six mismatch
samples, each with mismatch on one group only.

============================  ====================  ================
Group with mismatch           Spacing sigma (ps)    Duty sigma (%)
============================  ====================  ================
Converters and buffers        1.81                  0.87
Converters alone              1.47                  0.73
Buffers alone                 0.95                  0.43
Ring alone                    1.73                  1.13
============================  ====================  ================

The nominal duty was also 51.5%, against 49.9% with the PWL stand-in.

2. Cause
--------

The ring edges are slower than the stand-in. Its outputs swing from 0.09 V to 0.69 V with a 20-80
rise of 45 ps and fall of 29 ps, so the rising slope at mid-swing is 7.9 mV/ps. A threshold offset
of 15 mV on a 1-fin device then moves an edge by about 2 ps. The converter's response to the input
edge shape also differs from the stand-in, which moved the nominal duty.

3. Fix
------

The input inverters were sized to 2-fin PMOS and 4-fin NMOS, the cross-coupled pair to 2 fins and
the buffer input stage to 2 fins, with the later buffer stages scaled to keep a fan-out of 2.5. The
output inverter of the converter was skewed (3-fin PMOS, 5-fin NMOS) to centre the duty on the
ring's edges, which gave 50.0% nominal. Each converter input now has 6 fins of gate, about 0.3 fF,
which is small against the ring's 1 fF wire and band loads. The converter spacing sigma fell to
1.03 ps and the buffer spacing sigma to 0.45 ps. The ring's own mismatch is unchanged by this fix.

4. Runs
-------

The group runs were made at tt with ``build/runs/phases/gen/diag.py``, which runs the bench's
settle and sample steps with mismatch on one group of instances.

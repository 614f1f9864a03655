Pump current off nominal after the filter was sized
===================================================

1. Failure
----------

The noise budget sized the filter resistor to 33.6 kohm. The bias block held
pump current times 53 kohm at about 1.06 V, so code 32 would have given about
32 uA instead of the 20 uA the budget assumed.

2. Cause
--------

The pump set level (cp_fraction of vdd) was a fixed number in the bias
schematic, chosen for the plan's first resistor.

3. Fix
------

cp_fraction is now computed from icp_nominal and filter_r, both written by
the noise budget into model/filter.spice, so pump current times filter
resistance follows the budget.

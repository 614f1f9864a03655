* ==============================================================================
* chain_selects.spice   Ratio changes of the ratio 16 chain at tt
* ==============================================================================
vsel1 sel1 0 pwl(
+ 0.000000e+00 0 1.536142e-08 0 1.537342e-08 0.7 2.042165e-08 0.7 2.043365e-08 0)
vsel0 sel0 0 pwl(
+ 0.000000e+00 0 4.759028e-09 0 4.771028e-09 0.7 1.066263e-08 0.7 1.067463e-08 0)

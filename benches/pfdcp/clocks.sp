* ==============================================================================
* clocks.sp   Reference, tap clock and divider output at tt, offsets -40 0 40 ps
* ==============================================================================

* The bench writes these sources for each run, through 50 ohm each. The tap
* clock rests high and falls 60 ps before each rising edge, and the divider
* output rises as it falls and falls 40 ps after the edge.
vref_in ref_in_src 0 pwl(0.000000e+00 0 1.400000e-10 0 1.700000e-10 0.7 3.400000e-10 0.7 3.700000e-10 0 5.400000e-10 0 5.700000e-10 0.7 7.400000e-10 0.7 7.700000e-10 0 9.400000e-10 0 9.700000e-10 0.7 1.140000e-09 0.7 1.170000e-09 0)
rref_in ref_in_src ref_in 50
vfb_clk fb_clk_src 0 pwl(0.000000e+00 0.7 1.500000e-11 0.7 4.500000e-11 0 7.500000e-11 0 1.050000e-10 0.7 2.150000e-10 0.7 2.450000e-10 0 2.750000e-10 0 3.050000e-10 0.7 4.550000e-10 0.7 4.850000e-10 0 5.150000e-10 0 5.450000e-10 0.7 6.550000e-10 0.7 6.850000e-10 0 7.150000e-10 0 7.450000e-10 0.7 8.950000e-10 0.7 9.250000e-10 0 9.550000e-10 0 9.850000e-10 0.7 1.095000e-09 0.7 1.125000e-09 0 1.155000e-09 0 1.185000e-09 0.7)
rfb_clk fb_clk_src fb_clk 50
vfb_d fb_d_src 0 pwl(0.000000e+00 0 1.500000e-11 0 4.500000e-11 0.7 1.150000e-10 0.7 1.450000e-10 0 4.550000e-10 0 4.850000e-10 0.7 5.550000e-10 0.7 5.850000e-10 0 8.950000e-10 0 9.250000e-10 0.7 9.950000e-10 0.7 1.025000e-09 0)
rfb_d fb_d_src fb_d 50

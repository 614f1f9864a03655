* ==============================================================================
* start_sources.spice   Clock, selects, hold window and held levels of a held run at tt
* ==============================================================================
* Written by held_deck in benches/divider.py for ratio 16 from ck2 1, counter
* 0101 and select latch 00, at the fastest band of the sign-off run at tt,
* 7.9048 GHz, plus 5%.
vsrc src 0 pwl(
+ 0.000000e+00 0 2.120481e-10 0 2.240481e-10 0.7 2.722888e-10 0.7 2.842888e-10 0 3.325295e-10 0
+ 3.445295e-10 0.7 3.927702e-10 0.7 4.047702e-10 0 4.530108e-10 0 4.650108e-10 0.7 5.132515e-10 0.7
+ 5.252515e-10 0)
vhold hold 0 pwl(
+ 0.000000e+00 1 1.880000e-10 1 2.000000e-10 0)
vsel1 sel1 0 pwl(
+ 0.000000e+00 0)
vsel0 sel0 0 pwl(
+ 0.000000e+00 0)
vl_pre_q l_pre_q 0 pwl(
+ 0.000000e+00 0.7)
vl_pre_x l_pre_x 0 pwl(
+ 0.000000e+00 0)
vl_pre_y l_pre_y 0 pwl(
+ 0.000000e+00 0.7)
vl_x1 l_x1 0 pwl(
+ 0.000000e+00 0)
vl_y1 l_y1 0 pwl(
+ 0.000000e+00 0.7)
vl_q1 l_q1 0 pwl(
+ 0.000000e+00 0)
vl_x2 l_x2 0 pwl(
+ 0.000000e+00 0.7)
vl_y2 l_y2 0 pwl(
+ 0.000000e+00 0)
vl_q2 l_q2 0 pwl(
+ 0.000000e+00 0.7)
vl_x3 l_x3 0 pwl(
+ 0.000000e+00 0)
vl_y3 l_y3 0 pwl(
+ 0.000000e+00 0.7)
vl_q3 l_q3 0 pwl(
+ 0.000000e+00 0)
vl_x4 l_x4 0 pwl(
+ 0.000000e+00 0.7)
vl_y4 l_y4 0 pwl(
+ 0.000000e+00 0)
vl_q4 l_q4 0 pwl(
+ 0.000000e+00 0.7)
vl_m_a l_m_a 0 pwl(
+ 0.000000e+00 0.7)
vl_m_b l_m_b 0 pwl(
+ 0.000000e+00 0.7)

* ==============================================================================
* start_runs.spice   Held run of ratio 16 from ck2 1, counter 0101, latch 00 at tt
* ==============================================================================
* Written by held_deck in benches/divider.py for the fastest band of the
* sign-off run at tt, 7.9048 GHz, plus 5%.
alterparam pre_q=1
alterparam pre_x=0
alterparam pre_y=1
alterparam x1=0
alterparam y1=1
alterparam q1=0
alterparam x2=1
alterparam y2=0
alterparam q2=1
alterparam x3=0
alterparam y3=1
alterparam q3=0
alterparam x4=1
alterparam y4=0
alterparam q4=1
alterparam m_a=1
alterparam m_b=1
alterparam sel1_from=0
alterparam sel0_from=0
alterparam sel1_to=0
alterparam sel0_to=0
alterparam change=7.228881e-11
reset
tran 1p 3.614440e-10 0 1p
let last = length(time) - 1
let end = time[last]
meas tran pass0 find v(xd.ck2) at=1.204813e-10
let end0 = v(xd.ck2)[last]
meas tran pass1 find v(xd.o1) at=1.204813e-10
let end1 = v(xd.o1)[last]
meas tran pass2 find v(xd.o2) at=1.204813e-10
let end2 = v(xd.o2)[last]
meas tran pass3 find v(xd.o3) at=1.204813e-10
let end3 = v(xd.o3)[last]
meas tran pass4 find v(xd.o4) at=1.204813e-10
let end4 = v(xd.o4)[last]
meas tran pass5 find v(xd.xflop1.x) at=1.204813e-10
let end5 = v(xd.xflop1.x)[last]
meas tran pass6 find v(xd.xflop2.x) at=1.204813e-10
let end6 = v(xd.xflop2.x)[last]
meas tran pass7 find v(xd.xflop3.x) at=1.204813e-10
let end7 = v(xd.xflop3.x)[last]
meas tran pass8 find v(xd.xflop4.x) at=1.204813e-10
let end8 = v(xd.xflop4.x)[last]
meas tran pass9 find v(xd.a) at=1.204813e-10
let end9 = v(xd.a)[last]
meas tran pass10 find v(xd.b) at=1.204813e-10
let end10 = v(xd.b)[last]
meas tran pass11 find v(xd.sen) at=1.204813e-10
let end11 = v(xd.sen)[last]
meas tran pass12 find v(y) at=1.204813e-10
let end12 = v(y)[last]
echo held 0 $&end $&pass0 $&pass1 $&pass2 $&pass3 $&pass4 $&pass5 $&pass6 $&pass7 $&pass8 $&pass9 $&pass10 $&pass11 $&pass12 $&end0 $&end1 $&end2 $&end3 $&end4 $&end5 $&end6 $&end7 $&end8 $&end9 $&end10 $&end11 $&end12
wrdata $data v(clk) v(y)
destroy all
set appendwrite

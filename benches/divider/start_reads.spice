* ==============================================================================
* start_reads.spice   Levels read of a held run at tt
* ==============================================================================
* Written by held_deck in benches/divider.py for ratio 16 from ck2 1, counter
* 0101 and select latch 00, at the fastest band of the sign-off run at tt,
* 7.9048 GHz, plus 5%.
meas tran p0_0 find v(xd.ck2) at=3.204813e-10
meas tran p0_1 find v(xd.o1) at=3.204813e-10
meas tran p0_2 find v(xd.o2) at=3.204813e-10
meas tran p0_3 find v(xd.o3) at=3.204813e-10
meas tran p0_4 find v(xd.o4) at=3.204813e-10
meas tran p0_5 find v(xd.xflop1.x) at=3.204813e-10
meas tran p0_6 find v(xd.xflop2.x) at=3.204813e-10
meas tran p0_7 find v(xd.xflop3.x) at=3.204813e-10
meas tran p0_8 find v(xd.xflop4.x) at=3.204813e-10
meas tran p0_9 find v(xd.a) at=3.204813e-10
meas tran p0_10 find v(xd.b) at=3.204813e-10
meas tran p0_11 find v(xd.sen) at=3.204813e-10
meas tran p0_12 find v(y) at=3.204813e-10
meas tran e0_0 find v(xd.ck2) at=5.614440e-10
meas tran e0_1 find v(xd.o1) at=5.614440e-10
meas tran e0_2 find v(xd.o2) at=5.614440e-10
meas tran e0_3 find v(xd.o3) at=5.614440e-10
meas tran e0_4 find v(xd.o4) at=5.614440e-10
meas tran e0_5 find v(xd.xflop1.x) at=5.614440e-10
meas tran e0_6 find v(xd.xflop2.x) at=5.614440e-10
meas tran e0_7 find v(xd.xflop3.x) at=5.614440e-10
meas tran e0_8 find v(xd.xflop4.x) at=5.614440e-10
meas tran e0_9 find v(xd.a) at=5.614440e-10
meas tran e0_10 find v(xd.b) at=5.614440e-10
meas tran e0_11 find v(xd.sen) at=5.614440e-10
meas tran e0_12 find v(y) at=5.614440e-10
echo held 0 $&p0_0 $&p0_1 $&p0_2 $&p0_3 $&p0_4 $&p0_5 $&p0_6 $&p0_7 $&p0_8 $&p0_9 $&p0_10 $&p0_11 $&p0_12 $&e0_0 $&e0_1 $&e0_2 $&e0_3 $&e0_4 $&e0_5 $&e0_6 $&e0_7 $&e0_8 $&e0_9 $&e0_10 $&e0_11 $&e0_12

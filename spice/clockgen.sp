* ==============================================================================
* clockgen.sp   Ring, duty-restoring converters and phase buffers
* ==============================================================================
* ph(k) is the serializer phase at 45k degrees. tap(k) is its twin buffer, so every
* ring phase sees the same load; tap0 clocks the divider and the retimer takes its
* clock from a later tap.
.subckt clockgen vctrl band5 band4 band3 band2 band1 band0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss
Xring vctrl band5 band4 band3 band2 band1 band0 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss ring

Xdts0 r0 r4 d0 vdd vss dts
Xdts1 r1 r5 d1 vdd vss dts
Xdts2 r2 r6 d2 vdd vss dts
Xdts3 r3 r7 d3 vdd vss dts
Xdts4 r4 r0 d4 vdd vss dts
Xdts5 r5 r1 d5 vdd vss dts
Xdts6 r6 r2 d6 vdd vss dts
Xdts7 r7 r3 d7 vdd vss dts

Xout0 d0 ph0 vdd vss phase_buffer
Xtap0 d0 tap0 vdd vss phase_buffer
Xout1 d1 ph1 vdd vss phase_buffer
Xtap1 d1 tap1 vdd vss phase_buffer
Xout2 d2 ph2 vdd vss phase_buffer
Xtap2 d2 tap2 vdd vss phase_buffer
Xout3 d3 ph3 vdd vss phase_buffer
Xtap3 d3 tap3 vdd vss phase_buffer
Xout4 d4 ph4 vdd vss phase_buffer
Xtap4 d4 tap4 vdd vss phase_buffer
Xout5 d5 ph5 vdd vss phase_buffer
Xtap5 d5 tap5 vdd vss phase_buffer
Xout6 d6 ph6 vdd vss phase_buffer
Xtap6 d6 tap6 vdd vss phase_buffer
Xout7 d7 ph7 vdd vss phase_buffer
Xtap7 d7 tap7 vdd vss phase_buffer
.ends

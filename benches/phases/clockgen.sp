* ==============================================================================
* clockgen.sp   Clock generator with its own converter supply and loads
* ==============================================================================

* The clock generator is written one level down, so that the converters and
* buffers run on vconv and its current is theirs alone. Each instance is a
* cell of its own (CELL_INSTANCE), the nominal cell or a mismatch sample.

* Supplies, control voltage and band
Vdd vdd 0 {vdd}
Vconv vconv 0 {vdd}
Vvctrl vctrl 0 {vctrl}
Vband0 band0 0 {vdd*band0}
Vband1 band1 0 {vdd*band1}
Vband2 band2 0 {vdd*band2}
Vband3 band3 0 {vdd*band3}
Vband4 band4 0 {vdd*band4}
Vband5 band5 0 {vdd*band5}

* Ring, converters, phase and tap buffers
Xring vctrl band5 band4 band3 band2 band1 band0 r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring_xring
Xdts0 r0 r4 d0 vconv 0 dts_xdts0
Xdts1 r1 r5 d1 vconv 0 dts_xdts1
Xdts2 r2 r6 d2 vconv 0 dts_xdts2
Xdts3 r3 r7 d3 vconv 0 dts_xdts3
Xdts4 r4 r0 d4 vconv 0 dts_xdts4
Xdts5 r5 r1 d5 vconv 0 dts_xdts5
Xdts6 r6 r2 d6 vconv 0 dts_xdts6
Xdts7 r7 r3 d7 vconv 0 dts_xdts7
Xout0 d0 ph0 vconv 0 phase_buffer_xout0
Xtap0 d0 tap0 vconv 0 phase_buffer_xtap0
Xout1 d1 ph1 vconv 0 phase_buffer_xout1
Xtap1 d1 tap1 vconv 0 phase_buffer_xtap1
Xout2 d2 ph2 vconv 0 phase_buffer_xout2
Xtap2 d2 tap2 vconv 0 phase_buffer_xtap2
Xout3 d3 ph3 vconv 0 phase_buffer_xout3
Xtap3 d3 tap3 vconv 0 phase_buffer_xtap3
Xout4 d4 ph4 vconv 0 phase_buffer_xout4
Xtap4 d4 tap4 vconv 0 phase_buffer_xtap4
Xout5 d5 ph5 vconv 0 phase_buffer_xout5
Xtap5 d5 tap5 vconv 0 phase_buffer_xtap5
Xout6 d6 ph6 vconv 0 phase_buffer_xout6
Xtap6 d6 tap6 vconv 0 phase_buffer_xtap6
Xout7 d7 ph7 vconv 0 phase_buffer_xout7
Xtap7 d7 tap7 vconv 0 phase_buffer_xtap7

* Wires
Cwire_r0 r0 0 {1f*wire_scale}
Cwire_r1 r1 0 {1f*wire_scale}
Cwire_r2 r2 0 {1f*wire_scale}
Cwire_r3 r3 0 {1f*wire_scale}
Cwire_r4 r4 0 {1f*wire_scale}
Cwire_r5 r5 0 {1f*wire_scale}
Cwire_r6 r6 0 {1f*wire_scale}
Cwire_r7 r7 0 {1f*wire_scale}
Cwire_d0 d0 0 {1f*wire_scale}
Cwire_d1 d1 0 {1f*wire_scale}
Cwire_d2 d2 0 {1f*wire_scale}
Cwire_d3 d3 0 {1f*wire_scale}
Cwire_d4 d4 0 {1f*wire_scale}
Cwire_d5 d5 0 {1f*wire_scale}
Cwire_d6 d6 0 {1f*wire_scale}
Cwire_d7 d7 0 {1f*wire_scale}

* Serializer inputs
Cph0 ph0 0 10f
Cph1 ph1 0 10f
Cph2 ph2 0 10f
Cph3 ph3 0 10f
Cph4 ph4 0 10f
Cph5 ph5 0 10f
Cph6 ph6 0 10f
Cph7 ph7 0 10f
Ctap0 tap0 0 10f
Ctap1 tap1 0 10f
Ctap2 tap2 0 10f
Ctap3 tap3 0 10f
Ctap4 tap4 0 10f
Ctap5 tap5 0 10f
Ctap6 tap6 0 10f
Ctap7 tap7 0 10f

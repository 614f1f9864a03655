* ==============================================================================
* clockgen_unbuffered.sp   Clock generator without its phase buffers
* ==============================================================================
* The ring, the converters and every wire capacitor of clockgen, with the
* converter outputs d0 to d7 as ports.  Keep it in step with clockgen: the
* tests compare it with the clockgen netlist, phase buffers left out.
.subckt clockgen_unbuffered vctrl band5 band4 band3 band2 band1 band0 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
Xring vctrl band5 band4 band3 band2 band1 band0 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss ring
Xdts0 r0 r4 d0 vdd vss dts
Xdts1 r1 r5 d1 vdd vss dts
Xdts2 r2 r6 d2 vdd vss dts
Xdts3 r3 r7 d3 vdd vss dts
Xdts4 r4 r0 d4 vdd vss dts
Xdts5 r5 r1 d5 vdd vss dts
Xdts6 r6 r2 d6 vdd vss dts
Xdts7 r7 r3 d7 vdd vss dts
Cwire_r0 r0 vss {1f*wire_scale}
Cwire_r1 r1 vss {1f*wire_scale}
Cwire_r2 r2 vss {1f*wire_scale}
Cwire_r3 r3 vss {1f*wire_scale}
Cwire_r4 r4 vss {1f*wire_scale}
Cwire_r5 r5 vss {1f*wire_scale}
Cwire_r6 r6 vss {1f*wire_scale}
Cwire_r7 r7 vss {1f*wire_scale}
Cwire_d0 d0 vss {1f*wire_scale}
Cwire_d1 d1 vss {1f*wire_scale}
Cwire_d2 d2 vss {1f*wire_scale}
Cwire_d3 d3 vss {1f*wire_scale}
Cwire_d4 d4 vss {1f*wire_scale}
Cwire_d5 d5 vss {1f*wire_scale}
Cwire_d6 d6 vss {1f*wire_scale}
Cwire_d7 d7 vss {1f*wire_scale}
.ends

* ==============================================================================
* ring.sp   Four-stage pseudo-differential ring oscillator
* ==============================================================================
* r(k) leads r(k+1) by 45 degrees; r(k+4) is the complement of r(k).
* The last stage's outputs are crossed into the first stage for the odd inversion.
.subckt ring vctrl band5 band4 band3 band2 band1 band0 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss
Xstage1 r7 r3 r0 r4 vctrl band5 band4 band3 band2 band1 band0 vdd vss ring_cell
Xstage2 r0 r4 r1 r5 vctrl band5 band4 band3 band2 band1 band0 vdd vss ring_cell
Xstage3 r1 r5 r2 r6 vctrl band5 band4 band3 band2 band1 band0 vdd vss ring_cell
Xstage4 r2 r6 r3 r7 vctrl band5 band4 band3 band2 band1 band0 vdd vss ring_cell
.ends

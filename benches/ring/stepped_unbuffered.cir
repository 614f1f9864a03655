* Clock generator without its phase buffers, band and vctrl stepped
* ==============================================================================
* stepped_unbuffered.cir   Tuning curves of the ring bench
* ==============================================================================
.include corner.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param stop=1.3839e-09

* ------------------------------------------------------------------------------
* Supply, vctrl and band bits
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
.include steps.sp

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
.include clockgen_unbuffered.sp
Xclk vctrl band5 band4 band3 band2 band1 band0 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 clockgen_unbuffered

* One differential state of the ring
.ic v(xclk.r0)={vdd} v(xclk.r4)=0 v(xclk.r2)={vdd} v(xclk.r6)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options klu
.tran 1p {stop} 0 1p uic

.control
if $?data = 0
  set data = stepped_unbuffered.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end

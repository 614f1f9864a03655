* Clock generator with its phase buffers, band and vctrl stepped
* ==============================================================================
* stepped.cir   Tuning runs of the clock generator as the loop sees it
* ==============================================================================
.include corner.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param stop=1.3839e-09
* sense=1 writes the current drawn through vsense_vctrl, which the steps
* must then hold between the vctrl driver and vctrl
.param sense=0
.csparam sense={sense}

* ------------------------------------------------------------------------------
* Supply, vctrl and band bits
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
.include steps.sp

* ------------------------------------------------------------------------------
* Clock generator and serializer loads
* ------------------------------------------------------------------------------
Xclk vctrl band5 band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 clockgen
Cph0 ph0 0 10f
Cph1 ph1 0 10f
Cph2 ph2 0 10f
Cph3 ph3 0 10f
Cph4 ph4 0 10f
Cph5 ph5 0 10f
Cph6 ph6 0 10f
Cph7 ph7 0 10f

* One differential state of the ring
.ic v(xclk.r0)={vdd} v(xclk.r4)=0 v(xclk.r2)={vdd} v(xclk.r6)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options klu
.tran 1p {stop} 0 1p uic

.control
if $?data = 0
  set data = stepped.dat
end
set wr_singlescale
set wr_vecnames
run
if sense
  wrdata $data v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vsense_vctrl)
else
  wrdata $data v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
end
.endc
.end

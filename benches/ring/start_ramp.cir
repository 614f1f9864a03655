* Clock generator start-up with the supply ramped from zero
* ==============================================================================
* start_ramp.cir   Start-up of the ring on the supply ramp
* ==============================================================================
.include corner.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param stop=4.2329e-09
.param vctrl=0.224
.param bit5=0
.param bit4=0
.param bit3=0
.param bit2=0
.param bit1=0
.param bit0=0

* ------------------------------------------------------------------------------
* Supply, vctrl and band bits
* ------------------------------------------------------------------------------
* Smooth ramp, 10-90% in about 0.3 ns, with no breakpoint
Bdd vdd 0 v={vdd}*0.5*(1+tanh((time-0.6n)/0.15n))
Vvctrl vctrl 0 {vctrl}
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}
Vband5 band5 0 {vdd*bit5}

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
.include clockgen_unbuffered.sp
Xclk vctrl band5 band4 band3 band2 band1 band0 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 clockgen_unbuffered

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options klu
.tran 1p {stop} 0 1p uic

.control
if $?data = 0
  set data = start_ramp.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(d0) v(xclk.r0) v(xclk.r4) i(Bdd)
.endc
.end

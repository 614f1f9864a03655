* Clock generator start-up from a common-mode state of the ring
* ==============================================================================
* start.cir   Start-up of the ring from a latched state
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
* Both outputs of a stage start equal, at even for stages 0 and 2 and at odd
* for stages 1 and 3.  r0 is moved by offset, as noise would, so that only a
* stable latch stays put.
.param even={vdd}
.param odd=0
.param offset=-0.002

* ------------------------------------------------------------------------------
* Supply, vctrl and band bits
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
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

.ic v(xclk.r0)={even+offset} v(xclk.r4)={even} v(xclk.r1)={odd} v(xclk.r5)={odd}
+ v(xclk.r2)={even} v(xclk.r6)={even} v(xclk.r3)={odd} v(xclk.r7)={odd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options klu
.tran 1p {stop} 0 1p uic

.control
if $?data = 0
  set data = start.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(d0) v(xclk.r0) v(xclk.r4) i(Vdd)
.endc
.end

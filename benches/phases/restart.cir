* Clock generator restarted from a settled state
* ==============================================================================
* restart.cir   Clock generator from node voltages held by .ic
* ==============================================================================
.include corner.spice
.include phases_sample.spice

* Settings: band 40 (101000) at 0.3289 V gives 4.0 GHz at tt
.param vctrl     = 0.3289
.param band5     = 1
.param band4     = 0
.param band3     = 1
.param band2     = 0
.param band1     = 0
.param band0     = 0
.param stop_time = 1.75e-09
.param save_from = 0
.param max_step  = 1p

* Circuit
.include clockgen.sp

* Start
.include start.sp

.tran 1p {stop_time} {save_from} {max_step}

.control
set wr_singlescale
set wr_vecnames
if $?data = 0
  set data = restart.dat
end
run
wrdata $data v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) i(Vconv) i(Vdd)
.endc
.end

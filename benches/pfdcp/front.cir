* PFD and pump at three control voltages, one feedback offset a cycle
* ==============================================================================
* front.cir   Charge per cycle of the front end from a held start
* ==============================================================================
.include corner.spice
.include pfdcp_sample.spice

* Settings
.param enable     = 1
.param vctrl_low  = 0.2
.param vctrl_mid  = 0.35
.param vctrl_high = 0.5
.param stop_time  = 1.28e-09
.param max_step   = 1p

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Reference, tap clock and divider output
.include clocks.sp

* Circuit
.include front.sp

* Start
.include start.sp

.tran 1p {stop_time} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
if $?data = 0
  set data = front.dat
end
run
wrdata $data i(vc_low) v(ref_low) v(fb_low) i(vc_mid) v(ref_mid) v(fb_mid) i(vc_high) v(ref_high) v(fb_high)
.endc
.end

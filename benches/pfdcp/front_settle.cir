* Front end settling from a held start with its clocks parked
* ==============================================================================
* front_settle.cir   Settling run of the front end, end state as a raw file
* ==============================================================================
.include corner.spice
.include pfdcp_sample.spice

* Settings
.param enable     = 1
.param vctrl_low  = 0.2
.param vctrl_mid  = 0.35
.param vctrl_high = 0.5
.param stop_time  = 2e-08
.param save_from  = 1.99e-08
.param max_step   = 50p

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Clocks parked: reference and divider output low, tap clock high
vref_in ref_in_src 0 0
rref_in ref_in_src ref_in 50
vfb_clk fb_clk_src 0 {vdd}
rfb_clk fb_clk_src fb_clk 50
vfb_d fb_d_src 0 0
rfb_d fb_d_src fb_d 50

* Circuit
.include front.sp

* Start
.include start.sp

.tran {max_step} {stop_time} {save_from} {max_step}

.control
if $?data = 0
  set data = front_settle.raw
end
set filetype=ascii
run
write $data
.endc
.end

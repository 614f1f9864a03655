* Supply ramp of the front end, one clock cycle to reset every PFD
* ==============================================================================
* front_ramp.cir   Power-up of the front end, end state as a raw file
* ==============================================================================
.include corner.spice
.include pfdcp_sample.spice

* Settings
.param enable     = 1
.param vctrl_low  = 0.2
.param vctrl_mid  = 0.35
.param vctrl_high = 0.5
.param stop_time  = 1.5e-09
.param save_from  = 1.49e-09
.param max_step   = 5p

* Supplies
* A smooth edge, because ASAP7 runs can fail just after a PWL breakpoint
Bvdd vdd 0 v={vdd}*0.5*(1+tanh((time-0.3n)/0.1n))
vss vss 0 0

* Clocks: the tap clock starts low and first rises at 0.6 ns, with the supply
* up and the divider output low. One reference and one feedback edge at 0.9 ns
* then leave every PFD reset, whatever state the retimer powered up in.
vref_in ref_in_src 0 pwl(0 0 8.85e-10 0 9.15e-10 {vdd} 1.085e-09 {vdd} 1.115e-09 0)
rref_in ref_in_src ref_in 50
vfb_clk fb_clk_src 0 pwl(0 0 5.85e-10 0 6.15e-10 {vdd} 8e-10 {vdd} 8.3e-10 0 8.6e-10 0 8.9e-10 {vdd}
+ 1e-09 {vdd} 1.03e-09 0 1.06e-09 0 1.09e-09 {vdd})
rfb_clk fb_clk_src fb_clk 50
vfb_d fb_d_src 0 pwl(0 0 8e-10 0 8.3e-10 {vdd} 9e-10 {vdd} 9.3e-10 0)
rfb_d fb_d_src fb_d 50

* Circuit
.include front.sp

.tran {max_step} {stop_time} {save_from} {max_step} uic

.control
if $?data = 0
  set data = front_ramp.raw
end
set filetype=ascii
run
write $data
.endc
.end

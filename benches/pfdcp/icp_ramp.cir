* Supply ramp of the pump held sinking and sourcing
* ==============================================================================
* icp_ramp.cir   Power-up of the code-32 pump, end state as a raw file
* ==============================================================================
.include corner.spice
.include pfdcp_sample.spice

* Settings
.param vctrl     = 0.35
.param stop_time = 1.5e-09
.param save_from = 1.49e-09
.param max_step  = 5p

* Supplies
Bvdd vdd 0 v={vdd}*0.5*(1+tanh((time-0.3n)/0.1n))
vss vss 0 0

* Circuit
.include icp.sp

.tran {max_step} {stop_time} {save_from} {max_step} uic

.control
if $?data = 0
  set data = icp_ramp.raw
end
set filetype=ascii
run
write $data
.endc
.end

* Pump held sinking and sourcing, settling from a held start
* ==============================================================================
* icp_settle.cir   Code-32 pump current at the end of the run
* ==============================================================================
.include corner.spice
.include pfdcp_sample.spice

* Settings
.param vctrl     = 0.35
.param stop_time = 3e-08
.param save_from = 2.996e-08
.param max_step  = 20p

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Circuit
.include icp.sp

* Start
.include start.sp

.tran {max_step} {stop_time} {save_from} {max_step}

.control
if $?data = 0
  set data = icp_settle.raw
end
set filetype=ascii
run
write $data
.endc
.end

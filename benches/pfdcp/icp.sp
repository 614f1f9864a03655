* ==============================================================================
* icp.sp   Bias, follower and pump held sinking and sourcing
* ==============================================================================

* The pump runs at code 32 with its switches held, up on (sinking) in one
* copy and dn on (sourcing) in the other, into vctrl held at mid window.
* i(vc_up) and i(vc_dn) are the currents into the pump's output.

* Sinking
vc_up vctrl_up 0 {vctrl}
xb_up ib_up vp2_up vp1_up vp0_up ibf_up vth_up vtl_up vdd vss bias_sample
xf_up vctrl_up vrep_up ibf_up vdd vss follower_sample
xcp_up vdd vss vss vdd vdd vdd vss vss vss vss vss ib_up vctrl_up vrep_up vdd vss charge_pump_sample

* Sourcing
vc_dn vctrl_dn 0 {vctrl}
xb_dn ib_dn vp2_dn vp1_dn vp0_dn ibf_dn vth_dn vtl_dn vdd vss bias_sample
xf_dn vctrl_dn vrep_dn ibf_dn vdd vss follower_sample
xcp_dn vss vdd vdd vss vdd vdd vss vss vss vss vss ib_dn vctrl_dn vrep_dn vdd vss charge_pump_sample

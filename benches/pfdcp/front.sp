* ==============================================================================
* front.sp   PFD, pump, follower and bias at three control voltages
* ==============================================================================

* Each copy takes its reference from ref_in and its feedback from a retimer
* clocked by a tap buffer (fb_clk, fb_d), and both PFD inputs drive their
* buffer to the logic with its clock load. A source holds vctrl, so its
* branch current is the pump's output. The devices under test are the
* _sample cells, nominal or one mismatch sample. With enable at 0 the pump
* has cp_en low.

* 1 Tohm on every node helps the operating point converge
.option rshunt=1e12

* With both clocks low, one PFD output high is also a DC solution, so the
* .nodeset lines steer the operating point to the reset state.

* low control voltage
vc_low vctrl_low 0 {vctrl_low}
xra_low ref_in ref_low vdd vss refbuf_sample
xtap_low fb_clk tap_low vdd vss phase_buffer_sample
xrt_low fb_d tap_low fb_low vdd vss retimer_sample
xro_low ref_low ref_out_low vdd vss phase_buffer
xfo_low fb_low fb_out_low vdd vss phase_buffer
xlr_low ref_out_low vss logic_ref_load
xlf_low fb_out_low vss logic_fb_load
xpfd_low ref_low fb_low up_low upb_low dn_low dnb_low vdd vss pfd_sample
.if (enable == 1)
xcp_low up_low upb_low dn_low dnb_low vdd vdd vss vss vss vss vss ib_low vctrl_low vrep_low vdd vss charge_pump_sample
.else
xcp_low up_low upb_low dn_low dnb_low vss vdd vss vss vss vss vss ib_low vctrl_low vrep_low vdd vss charge_pump_sample
.endif
xf_low vctrl_low vrep_low ibf_low vdd vss follower_sample
xb_low ib_low vp2_low vp1_low vp0_low ibf_low vth_low vtl_low vdd vss bias_sample
cw_ref_low ref_low vss {1f*wire_scale}
cw_fb_low fb_low vss {1f*wire_scale}
cw_up_low up_low vss {1f*wire_scale}
cw_upb_low upb_low vss {1f*wire_scale}
cw_dn_low dn_low vss {1f*wire_scale}
cw_dnb_low dnb_low vss {1f*wire_scale}
cw_ib_low ib_low vss {1f*wire_scale}
cw_ibf_low ibf_low vss {1f*wire_scale}
cw_vrep_low vrep_low vss {1f*wire_scale}
cw_tap_low tap_low vss {1f*wire_scale}
.nodeset v(xpfd_low.q_up)=0 v(xpfd_low.q_dn)=0 v(xpfd_low.x_up)={vdd} v(xpfd_low.x_dn)={vdd}

* mid control voltage
vc_mid vctrl_mid 0 {vctrl_mid}
xra_mid ref_in ref_mid vdd vss refbuf_sample
xtap_mid fb_clk tap_mid vdd vss phase_buffer_sample
xrt_mid fb_d tap_mid fb_mid vdd vss retimer_sample
xro_mid ref_mid ref_out_mid vdd vss phase_buffer
xfo_mid fb_mid fb_out_mid vdd vss phase_buffer
xlr_mid ref_out_mid vss logic_ref_load
xlf_mid fb_out_mid vss logic_fb_load
xpfd_mid ref_mid fb_mid up_mid upb_mid dn_mid dnb_mid vdd vss pfd_sample
.if (enable == 1)
xcp_mid up_mid upb_mid dn_mid dnb_mid vdd vdd vss vss vss vss vss ib_mid vctrl_mid vrep_mid vdd vss charge_pump_sample
.else
xcp_mid up_mid upb_mid dn_mid dnb_mid vss vdd vss vss vss vss vss ib_mid vctrl_mid vrep_mid vdd vss charge_pump_sample
.endif
xf_mid vctrl_mid vrep_mid ibf_mid vdd vss follower_sample
xb_mid ib_mid vp2_mid vp1_mid vp0_mid ibf_mid vth_mid vtl_mid vdd vss bias_sample
cw_ref_mid ref_mid vss {1f*wire_scale}
cw_fb_mid fb_mid vss {1f*wire_scale}
cw_up_mid up_mid vss {1f*wire_scale}
cw_upb_mid upb_mid vss {1f*wire_scale}
cw_dn_mid dn_mid vss {1f*wire_scale}
cw_dnb_mid dnb_mid vss {1f*wire_scale}
cw_ib_mid ib_mid vss {1f*wire_scale}
cw_ibf_mid ibf_mid vss {1f*wire_scale}
cw_vrep_mid vrep_mid vss {1f*wire_scale}
cw_tap_mid tap_mid vss {1f*wire_scale}
.nodeset v(xpfd_mid.q_up)=0 v(xpfd_mid.q_dn)=0 v(xpfd_mid.x_up)={vdd} v(xpfd_mid.x_dn)={vdd}

* high control voltage
vc_high vctrl_high 0 {vctrl_high}
xra_high ref_in ref_high vdd vss refbuf_sample
xtap_high fb_clk tap_high vdd vss phase_buffer_sample
xrt_high fb_d tap_high fb_high vdd vss retimer_sample
xro_high ref_high ref_out_high vdd vss phase_buffer
xfo_high fb_high fb_out_high vdd vss phase_buffer
xlr_high ref_out_high vss logic_ref_load
xlf_high fb_out_high vss logic_fb_load
xpfd_high ref_high fb_high up_high upb_high dn_high dnb_high vdd vss pfd_sample
.if (enable == 1)
xcp_high up_high upb_high dn_high dnb_high vdd vdd vss vss vss vss vss ib_high vctrl_high vrep_high vdd vss charge_pump_sample
.else
xcp_high up_high upb_high dn_high dnb_high vss vdd vss vss vss vss vss ib_high vctrl_high vrep_high vdd vss charge_pump_sample
.endif
xf_high vctrl_high vrep_high ibf_high vdd vss follower_sample
xb_high ib_high vp2_high vp1_high vp0_high ibf_high vth_high vtl_high vdd vss bias_sample
cw_ref_high ref_high vss {1f*wire_scale}
cw_fb_high fb_high vss {1f*wire_scale}
cw_up_high up_high vss {1f*wire_scale}
cw_upb_high upb_high vss {1f*wire_scale}
cw_dn_high dn_high vss {1f*wire_scale}
cw_dnb_high dnb_high vss {1f*wire_scale}
cw_ib_high ib_high vss {1f*wire_scale}
cw_ibf_high ibf_high vss {1f*wire_scale}
cw_vrep_high vrep_high vss {1f*wire_scale}
cw_tap_high tap_high vss {1f*wire_scale}
.nodeset v(xpfd_high.q_up)=0 v(xpfd_high.q_dn)=0 v(xpfd_high.x_up)={vdd} v(xpfd_high.x_dn)={vdd}

* ==============================================================================
* core.sp   Minocta PLL core: oscillator, feedback path, PFD, pump, filter
*             and tracking monitor
* ==============================================================================
* The retimer samples the divider output on tap7, a later ring phase than
* the divider's own clock (tap0), so the feedback edge is an oscillator edge.
.subckt core ref_in band5 band4 band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 cp_en
+ preset psel1 psel0 div_rst div_sel1 div_sel0 mon_clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vc_low vc_high
+ vctrl ref_out fb_out vdd vss

* Reference and phase detector
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref fb up upb dn dnb vdd vss pfd

* Pump, follower, bias and filter
Xpump up upb dn dnb cp_en icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vrep vdd vss charge_pump
Xfollower vctrl vrep ibias_follower vdd vss follower
Xbias ibias vpreset2 vpreset1 vpreset0 ibias_follower vtrack_hi vtrack_lo vdd vss bias
Xfilter vctrl preset psel1 psel0 vpreset2 vpreset1 vpreset0 vdd vss loop_filter

* Tracking monitor: vctrl against the bias ladder's tracking taps, compared
* once a lock window on mon_clk from the logic
Xmonitor vctrl vtrack_lo vtrack_hi mon_clk vc_low vc_high vdd vss vctrl_monitor

* Oscillator and phases
Xclockgen vctrl band5 band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss clockgen

* Feedback path
Xdivider tap0 div_rst div_sel1 div_sel0 divided vdd vss divider
Xretimer divided tap7 fb vdd vss retimer

* Clocks to the control logic
* Each clock reaches minocta_ctrl through a buffer of its own, so the PFD
* inputs see only its 4/4-fin first stage and not the logic's clock pins.
* The phase buffer, sized for 10 fF, drives the 81.5 fF of ref_out with
* 69 ps edges (10-90%) at tt and fb_out with 12 ps, well inside the 320 ps
* limit of the flip-flops' Liberty.
Xref_out ref ref_out vdd vss phase_buffer
Xfb_out fb fb_out vdd vss phase_buffer
.ends

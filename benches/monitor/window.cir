* one comparison of the lock window: kickback, supply current and decision delay
* ==============================================================================
* window.cir   The nominal monitor on the bias taps and the loop filter
* ==============================================================================
.include corner.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* vctrl, and the outputs' states before the comparison (1 asserted)
.param level=0.35
.param low_start=1
.param high_start=1

* clk is mon_clk, high for one reference period once a lock window
.param clock_at=1.000000e-09
.param clock_high=4.000000e-09
.param stop=1.300000e-08
.param width=1.3655e-11
.param step=2p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

Vdd      vdd         0 {vdd}
Vmonitor vdd_monitor 0 {vdd}
Bclk     clk         0 v=vdd*0.5*(1+tanh((time-clock_at)/width))-vdd*0.5*(1+tanh((time-clock_at-clock_high)/width))

* vctrl from its port through 1 Mohm, open over the run, so the comparison
* sees the filter alone
Vlevel level 0 {level}
Rlevel level vctrl 1meg

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* bias with the pump and follower as resistors
Xbias     ibias vpreset2 vpreset1 vpreset0 ibias_follower vtrack_hi vtrack_lo vdd 0 bias
Rpump     ibias 0 5k
Rfollower ibias_follower 0 10k

* loop filter with the preset released; C2 without the rest of the vctrl
* node, so the kickback is not understated
Rfilter vctrl vz {filter_r*rscale}
C1      vz    0  {filter_c1*cscale}
C2      vctrl 0  {filter_c2*cscale}

Xmonitor vctrl vtrack_lo vtrack_hi clk low high vdd_monitor 0 vctrl_monitor

* wires
Cwire_vctrl          vctrl          0 {1f*wire_scale}
Cwire_vtrack_lo      vtrack_lo      0 {1f*wire_scale}
Cwire_vtrack_hi      vtrack_hi      0 {1f*wire_scale}
Cwire_clk            clk            0 {1f*wire_scale}
Cwire_low            low            0 {1f*wire_scale}
Cwire_high           high           0 {1f*wire_scale}
Cwire_ibias          ibias          0 {1f*wire_scale}
Cwire_ibias_follower ibias_follower 0 {1f*wire_scale}
Cwire_vpreset2       vpreset2       0 {1f*wire_scale}
Cwire_vpreset1       vpreset1       0 {1f*wire_scale}
Cwire_vpreset0       vpreset0       0 {1f*wire_scale}

* The output latches start in the given states; an operating point alone
* would leave them metastable
.ic v(xmonitor.xlow.state)={low_start*vdd} v(xmonitor.xlow.state_b)={(1-low_start)*vdd}
.ic v(xmonitor.xhigh.state)={high_start*vdd} v(xmonitor.xhigh.state_b)={(1-high_start)*vdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran {step} {stop} 0 {step}
.control
if $?data = 0
  set data = window.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(vctrl) v(vtrack_lo) v(vtrack_hi) v(clk) v(low) v(high) i(Vmonitor)
.endc
.end

* trip search of one monitor sample: a bisection on each comparator
* ==============================================================================
* search.cir   Trips of one vctrl_monitor sample on the bias taps and filter
* ==============================================================================
.include corner.spice

* The bench points this at one sample's cells, named vctrl_monitor_sample
.include sample.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* Each side is searched from its tap less the span to its tap plus the span
.param low_bottom=0.202
.param low_top=0.33
.param high_bottom=0.37
.param high_top=0.498
.param steps=9

* vctrl of a run; the control section steps it
.param level=0.266

* clk rises once and stays high, so each run makes one decision
.param clock_at=5.000000e-11
.param stop=4.000000e-10
.param width=1.3655e-11
.param step=2p

* Operating point of the bias cell (bias.cir), given as .nodeset
.param bias_vset=0.3606
.param bias_vr=0.3575
.param bias_gate=0.2685
.param bias_oa=0.3305
.param bias_tail=0.1870
.param bias_ibias=0.1035
.param bias_follower=0.1035

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Bclk clk 0 v=vdd*0.5*(1+tanh((time-clock_at)/width))

* vctrl from its port through 1 Mohm, open over a run, so the comparison
* sees the filter alone
Vlevel vctrl_port 0 {level}
Rlevel vctrl_port vctrl 1meg

* The control language reads no .param, so the search settings reach it as
* the voltages of sources that nothing loads
Vlow_bottom  set_low_bottom  0 {low_bottom}
Vlow_top     set_low_top     0 {low_top}
Vhigh_bottom set_high_bottom 0 {high_bottom}
Vhigh_top    set_high_top    0 {high_top}
Vsteps       set_steps       0 {steps}
Vhalf        set_half        0 {vdd/2}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* bias with the pump and follower as resistors
Xbias     ibias vpreset2 vpreset1 vpreset0 ibias_follower vtrack_hi vtrack_lo vdd 0 bias
Rpump     ibias 0 5k
Rfollower ibias_follower 0 10k

* loop filter with the preset released
Rfilter vctrl vz {filter_r*rscale}
C1      vz    0  {filter_c1*cscale}
C2      vctrl 0  {filter_c2*cscale}

Xmonitor vctrl vtrack_lo vtrack_hi clk low high vdd 0 vctrl_monitor_sample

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

* Each operating point starts from the state with clk low and both outputs
* deasserted.  Without it gmin stepping takes most of a run's time, and at
* ff the operating point can fail.
.nodeset v(xmonitor.clk_1)={vdd} v(xmonitor.clk_2)=0 v(xmonitor.clk_3)={vdd} v(xmonitor.clk_late)=0
.nodeset v(xmonitor.eval_b)={vdd} v(xmonitor.eval_s)=0 v(xmonitor.eval)=0
.nodeset v(xmonitor.sample_s)={vdd} v(xmonitor.sample)={vdd} v(xmonitor.sample_b)=0
.nodeset v(xmonitor.xlow.tail)={vdd} v(xmonitor.xlow.pair_p)={vdd} v(xmonitor.xlow.pair_n)={vdd}
.nodeset v(xmonitor.xlow.out_p)={vdd} v(xmonitor.xlow.out_n)={vdd} v(xmonitor.xlow.won_p)=0 v(xmonitor.xlow.won_n)=0
.nodeset v(xmonitor.xlow.state)=0 v(xmonitor.xlow.state_b)={vdd} v(xmonitor.xlow.state_s)={vdd}
.nodeset v(xmonitor.xlow.state_b_s)={vdd}
.nodeset v(xmonitor.xhigh.tail)={vdd} v(xmonitor.xhigh.pair_p)={vdd} v(xmonitor.xhigh.pair_n)={vdd}
.nodeset v(xmonitor.xhigh.out_p)={vdd} v(xmonitor.xhigh.out_n)={vdd} v(xmonitor.xhigh.won_p)=0 v(xmonitor.xhigh.won_n)=0
.nodeset v(xmonitor.xhigh.state)=0 v(xmonitor.xhigh.state_b)={vdd} v(xmonitor.xhigh.state_s)={vdd}
.nodeset v(xmonitor.xhigh.state_b_s)={vdd}
.nodeset v(low)=0 v(high)=0
.nodeset v(vctrl)={level} v(vz)={level} v(xmonitor.xlow.hold_n)={level} v(xmonitor.xhigh.hold_p)={level}
.nodeset v(xmonitor.xlow.hold_p)={0.38*vdd} v(xmonitor.xhigh.hold_n)={0.62*vdd}
.nodeset v(xbias.vset)={bias_vset} v(xbias.vr)={bias_vr} v(xbias.gate)={bias_gate} v(xbias.oa)={bias_oa}
.nodeset v(xbias.tail)={bias_tail} v(ibias)={bias_ibias} v(ibias_follower)={bias_follower}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The bisection runs here, in one process, because loading the device models
* takes longer than a comparison.  Each step prints its level, the output at
* the end of the run and the time reached; the bench replays the bisection
* from these lines and checks every level.
* At ff and -40 C some levels need more than the default 100 Newton
* iterations from the .nodeset, and gmin and source stepping fail after them
.options itl1=1000

.tran {step} {stop} 0 {step}
.control
op
set settings = $curplot
setplot const
let half = {$settings}.set_half
let steps = {$settings}.set_steps
let tap_low = {$settings}.vtrack_lo
let tap_high = {$settings}.vtrack_hi
echo "tap low $&tap_low"
echo "tap high $&tap_high"

* low is asserted under its trip: an asserted output keeps the upper half
let bottom = {$settings}.set_low_bottom
let top = {$settings}.set_low_top
let number = 0
while number < steps - 0.5
  let level = (bottom + top) / 2
  alterparam level = $&level
  reset
  run
  let output = v(low)[length(v(low)) - 1]
  let reached = time[length(time) - 1]
  set run_plot = $curplot
  setplot const
  let output = {$run_plot}.output
  let reached = {$run_plot}.reached
  echo "search low $&level $&output $&reached"
  if output > half
    let bottom = level
  else
    let top = level
  end
  destroy $run_plot
  let number = number + 1
end

* high is asserted over its trip: an asserted output keeps the lower half
let bottom = {$settings}.set_high_bottom
let top = {$settings}.set_high_top
let number = 0
while number < steps - 0.5
  let level = (bottom + top) / 2
  alterparam level = $&level
  reset
  run
  let output = v(high)[length(v(high)) - 1]
  let reached = time[length(time) - 1]
  set run_plot = $curplot
  setplot const
  let output = {$run_plot}.output
  let reached = {$run_plot}.reached
  echo "search high $&level $&output $&reached"
  if output > half
    let top = level
  else
    let bottom = level
  end
  destroy $run_plot
  let number = number + 1
end
.endc
.end

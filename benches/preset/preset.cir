* preset sequence: middle from 0 V, low, high, middle, release
* ==============================================================================
* preset.cir   Pump, bias and filter through the preset sequence
* ==============================================================================
.include corner.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* psel changes and the release of preset
.param low_at=6.000000e-08
.param high_at=1.620000e-07
.param middle_at=2.640000e-07
.param release_at=4.320000e-07
.param stop=4.520000e-07

* Each change is a tanh edge of 30 ps 10-90%, because ASAP7 runs can fail
* just after a breakpoint of a PWL source
.param width=1.3655e-11
.param step=5p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* preset, then psel: low 00, middle 01, high 10
Bpreset preset 0 v=vdd-vdd*0.5*(1+tanh((time-release_at)/width))
Bpsel1  psel1  0 v=vdd*0.5*(1+tanh((time-high_at)/width))-vdd*0.5*(1+tanh((time-middle_at)/width))
Bpsel0  psel0  0 v=vdd-vdd*0.5*(1+tanh((time-low_at)/width))+vdd*0.5*(1+tanh((time-middle_at)/width))

* pump held off
Vup    up    0 0
Vupb   upb   0 {vdd}
Vdn    dn    0 0
Vdnb   dnb   0 {vdd}
Vcp_en cp_en 0 0

* pump code 32
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 0
Vicp5 icp5 0 {vdd}

* band 32 of the ring cells on vctrl
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 0
Vband5 band5 0 {vdd}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

Xpump     up upb dn dnb cp_en icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vrep vdd 0 charge_pump
Xfollower vctrl vrep ibias_follower vdd 0 follower
Xbias     ibias vpreset2 vpreset1 vpreset0 ibias_follower vdd 0 bias
Xfilter   vctrl preset psel1 psel0 vpreset2 vpreset1 vpreset0 vdd 0 loop_filter

* Four ring cells held static carry the tuning gates on vctrl; a running
* ring would need the 1 ps step over the whole sequence
Xload1 vdd 0 loadp1 loadn1 vctrl band5 band4 band3 band2 band1 band0 vdd 0 ring_cell
Xload2 vdd 0 loadp2 loadn2 vctrl band5 band4 band3 band2 band1 band0 vdd 0 ring_cell
Xload3 vdd 0 loadp3 loadn3 vctrl band5 band4 band3 band2 band1 band0 vdd 0 ring_cell
Xload4 vdd 0 loadp4 loadn4 vctrl band5 band4 band3 band2 band1 band0 vdd 0 ring_cell

* wires
Cwire_vctrl          vctrl          0 {1f*wire_scale}
Cwire_vrep           vrep           0 {1f*wire_scale}
Cwire_ibias          ibias          0 {1f*wire_scale}
Cwire_ibias_follower ibias_follower 0 {1f*wire_scale}
Cwire_vpreset2       vpreset2       0 {1f*wire_scale}
Cwire_vpreset1       vpreset1       0 {1f*wire_scale}
Cwire_vpreset0       vpreset0       0 {1f*wire_scale}
Cwire_preset         preset         0 {1f*wire_scale}
Cwire_psel1          psel1          0 {1f*wire_scale}
Cwire_psel0          psel0          0 {1f*wire_scale}
Cwire_loadp1         loadp1         0 {1f*wire_scale}
Cwire_loadn1         loadn1         0 {1f*wire_scale}
Cwire_loadp2         loadp2         0 {1f*wire_scale}
Cwire_loadn2         loadn2         0 {1f*wire_scale}
Cwire_loadp3         loadp3         0 {1f*wire_scale}
Cwire_loadn3         loadn3         0 {1f*wire_scale}
Cwire_loadp4         loadp4         0 {1f*wire_scale}
Cwire_loadn4         loadn4         0 {1f*wire_scale}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Every node starts at 0 V, as at power-up, because an operating point with
* the buffer running does not converge; the first 60 ns cover the bias start
.tran {step} {stop} 0 {step} uic
.control
if $?data = 0
  set data = preset.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(vctrl) v(xfilter.vz) v(vpreset0) v(vpreset1) v(vpreset2) i(Vdd)
.endc
.end

* divider chain: start from reset, then ratio changes in and out of the capture window
* ==============================================================================
* chain.cir   Divider start and ratio changes, one chain
* ==============================================================================
.include corner.spice
.include drive.sp

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* clock period and its high time (half the period less one edge)
.param period=1.204817e-10
.param high=4.824086e-11
.param release=5.120473e-10
.param stop=2.512044e-08
.param edge=12p
.param max_step=1p

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* supplies
vdd  vdd   0 {vdd}
vss  vss   0 0
vdiv vddiv 0 {vdd}
vret vdret 0 {vdd}

* clock, reset and ratio changes
vsrc src 0 pulse(0 {vdd} {period} {edge} {edge} {high} {period})
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
.include chain_selects.spice

* driver, divider and the retimer input
xdrive src clk vdd vss divider_drive
cclk   clk 0 {1f*wire_scale}
xd     clk rst sel1 sel0 y vddiv vss divider
cy     y 0 {1f*wire_scale}
xdload y vdret vss divider_retimer_input

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 1p {stop} 0 {max_step} uic
.control
if $?data = 0
  set data = chain.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(clk) v(y)
.endc
.end

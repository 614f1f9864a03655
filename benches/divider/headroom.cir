* divider headroom: clock steps above the fastest band
* ==============================================================================
* headroom.cir   Divider at rising clock steps, one ratio
* ==============================================================================
.include corner.spice
.include drive.sp

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* ratio 16: 0 0, 14: 0 1, 12: 1 0
.param sel1=0
.param sel0=0
.param release=5.692761e-10
.param stop=1.233422e-08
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

* clock steps, reset and ratio
.include headroom_clock.spice
vrst  rst  0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vsel1 sel1 0 {vdd*sel1}
vsel0 sel0 0 {vdd*sel0}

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
  set data = headroom.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(clk) v(y)
.endc
.end

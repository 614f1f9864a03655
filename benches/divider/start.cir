* divider runs from held states, three input cycles each, chained in one run
* ==============================================================================
* start.cir   Divider starts from held states and ratio changes
* ==============================================================================
.include corner.spice
.include drive.sp

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* hold conductance, end of the last run and maximum step
.param hold_g=0.01
.param stop=5.734440e-10
.param max_step=1p

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* supplies
vdd  vdd   0 {vdd}
vss  vss   0 0
vdiv vddiv 0 {vdd}
vret vdret 0 {vdd}

* clock, selects, hold windows and held levels of each run; rst stays low
.include start_sources.spice
vrst rst 0 0

* driver, divider and the retimer input
xdrive src clk vdd vss divider_drive
cclk   clk 0 {1f*wire_scale}
xd     clk rst sel1 sel0 y vddiv vss divider
cy     y 0 {1f*wire_scale}
xdload y vdret vss divider_retimer_input

* While hold is high each storage node is pulled to its level, with the clock
* stopped low, and every other node settles to that state.  hold is zero
* while the clock runs, so the sources then carry no current.
bpre_q 0 xd.ck2          i={hold_g}*v(hold)*(v(l_pre_q)-v(xd.ck2))
bpre_x 0 xd.xprescaler.x i={hold_g}*v(hold)*(v(l_pre_x)-v(xd.xprescaler.x))
bpre_y 0 xd.xprescaler.y i={hold_g}*v(hold)*(v(l_pre_y)-v(xd.xprescaler.y))
bx1    0 xd.xflop1.x     i={hold_g}*v(hold)*(v(l_x1)-v(xd.xflop1.x))
by1    0 xd.xflop1.y     i={hold_g}*v(hold)*(v(l_y1)-v(xd.xflop1.y))
bq1    0 xd.o1           i={hold_g}*v(hold)*(v(l_q1)-v(xd.o1))
bx2    0 xd.xflop2.x     i={hold_g}*v(hold)*(v(l_x2)-v(xd.xflop2.x))
by2    0 xd.xflop2.y     i={hold_g}*v(hold)*(v(l_y2)-v(xd.xflop2.y))
bq2    0 xd.o2           i={hold_g}*v(hold)*(v(l_q2)-v(xd.o2))
bx3    0 xd.xflop3.x     i={hold_g}*v(hold)*(v(l_x3)-v(xd.xflop3.x))
by3    0 xd.xflop3.y     i={hold_g}*v(hold)*(v(l_y3)-v(xd.xflop3.y))
bq3    0 xd.o3           i={hold_g}*v(hold)*(v(l_q3)-v(xd.o3))
bx4    0 xd.xflop4.x     i={hold_g}*v(hold)*(v(l_x4)-v(xd.xflop4.x))
by4    0 xd.xflop4.y     i={hold_g}*v(hold)*(v(l_y4)-v(xd.xflop4.y))
bq4    0 xd.o4           i={hold_g}*v(hold)*(v(l_q4)-v(xd.o4))
bm_a   0 xd.xlatch_a.m   i={hold_g}*v(hold)*(v(l_m_a)-v(xd.xlatch_a.m))
bm_b   0 xd.xlatch_b.m   i={hold_g}*v(hold)*(v(l_m_b)-v(xd.xlatch_b.m))

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(clk) v(y) v(xd.ck2) v(xd.o1) v(xd.o2) v(xd.o3) v(xd.o4) v(xd.a) v(xd.b) v(xd.sen)
+ v(xd.xflop1.x) v(xd.xflop2.x) v(xd.xflop3.x) v(xd.xflop4.x)
.tran 1p {stop} 0 {max_step} uic
.control
if $?data = 0
  set data = start.dat
end
set wr_singlescale
set wr_vecnames
run
.include start_reads.spice
wrdata $data v(clk) v(y)
.endc
.end

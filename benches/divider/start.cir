* divider runs from held states, three input cycles each, chained in one run
* ==============================================================================
* start.cir   Divider starts from held states and ratio changes
* ==============================================================================
.include corner.spice
.include drive.sp

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* clock period, its high time (half the period less one edge) and first edge
.param period=1.204813e-10
.param high=4.824067e-11
.param first=1.204813e-11
.param edge=12p

* select levels before and after the change time (16: 0 0, 14: 0 1, 12: 1 0)
.param change=7.228881e-11
.param sel1_from=0
.param sel0_from=0
.param sel1_to=0
.param sel0_to=0

* held levels (0 or 1) of the divide-by-2, the four counter flops and the
* select latches' storage nodes
.param pre_q=1
.param pre_x=0
.param pre_y=1
.param x1=0
.param y1=1
.param q1=0
.param x2=1
.param y2=0
.param q2=1
.param x3=0
.param y3=1
.param q3=0
.param x4=1
.param y4=0
.param q4=1
.param m_a=1
.param m_b=1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* supplies
vdd  vdd   0 {vdd}
vss  vss   0 0
vdiv vddiv 0 {vdd}
vret vdret 0 {vdd}

* clock from low, rst low, ratio change
vsrc  src  0 pulse(0 {vdd} {first} {edge} {edge} {high} {period})
vrst  rst  0 0
vsel1 sel1 0 pwl(0 {vdd*sel1_from} {change} {vdd*sel1_from} {change+edge} {vdd*sel1_to})
vsel0 sel0 0 pwl(0 {vdd*sel0_from} {change} {vdd*sel0_from} {change+edge} {vdd*sel0_to})

* driver, divider and the retimer input
xdrive src clk vdd vss divider_drive
cclk   clk 0 {1f*wire_scale}
xd     clk rst sel1 sel0 y vddiv vss divider
cy     y 0 {1f*wire_scale}
xdload y vdret vss divider_retimer_input

* Held while the operating point is found, then free.  Without uic, so every
* other node starts from the operating point of the held state.  Some held
* states at ff (-40 C) find no operating point at the default gmin of 1e-12;
* ten times that moved the end levels of two such runs by 14 uV at most.
.option gmin=1e-11
.ic v(xd.ck2)={vdd*pre_q} v(xd.xprescaler.x)={vdd*pre_x} v(xd.xprescaler.y)={vdd*pre_y}
.ic v(xd.xflop1.x)={vdd*x1} v(xd.xflop1.y)={vdd*y1} v(xd.o1)={vdd*q1}
.ic v(xd.xflop2.x)={vdd*x2} v(xd.xflop2.y)={vdd*y2} v(xd.o2)={vdd*q2}
.ic v(xd.xflop3.x)={vdd*x3} v(xd.xflop3.y)={vdd*y3} v(xd.o3)={vdd*q3}
.ic v(xd.xflop4.x)={vdd*x4} v(xd.xflop4.y)={vdd*y4} v(xd.o4)={vdd*q4}
.ic v(xd.xlatch_a.m)={vdd*m_a} v(xd.xlatch_b.m)={vdd*m_b}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(clk) v(y) v(xd.ck2) v(xd.o1) v(xd.o2) v(xd.o3) v(xd.o4) v(xd.a) v(xd.b) v(xd.sen)
+ v(xd.xflop1.x) v(xd.xflop2.x) v(xd.xflop3.x) v(xd.xflop4.x)
.control
if $?data = 0
  set data = start.dat
end
set wr_singlescale
set wr_vecnames
.include start_runs.spice
.endc
.end

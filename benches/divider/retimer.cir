* divider and retimer at 4 GHz, ratio 16, retimer clock seven phases late
* ==============================================================================
* retimer.cir   Divider settling, retimer margins and power
* ==============================================================================
.include corner.spice
.include drive.sp

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* clock period and its high time (half the period less one edge)
.param period=2.500000e-10
.param high=1.130000e-10
* retimer clock: one period and seven eighths
.param delay=4.687500e-10
.param release=1.125000e-09
.param stop=9.750000e-09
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

* clocks, reset and ratio 16
vsrc  src  0 pulse(0 {vdd} {period} {edge} {edge} {high} {period})
vrsrc rsrc 0 pulse(0 {vdd} {delay} {edge} {edge} {high} {period})
vrst  rst  0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vsel1 sel1 0 0
vsel0 sel0 0 0

* driver and divider
xdrive src clk vdd vss divider_drive
cclk   clk 0 {1f*wire_scale}
xd     clk rst sel1 sel0 y vddiv vss divider
cy     y 0 {1f*wire_scale}

* retimer with its own driver, then the PFD input and the fb_out buffer
xrdrive rsrc rclk vdd vss divider_drive
crclk   rclk 0 {1f*wire_scale}
xr      y rclk q vdret vss retimer
cq      q 0 {1f*wire_scale}
xload   q vdd vss divider_pfd_load
xfb_out q fb_out vdd vss phase_buffer
xlogic  fb_out vss logic_fb_load

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 1p {stop} 0 {max_step} uic
.control
if $?data = 0
  set data = retimer.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(clk) v(y) v(xd.ck2) v(rclk) v(q) i(vdiv) i(vret)
.endc
.end

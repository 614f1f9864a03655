# ==============================================================================
# constraint.sdc   Clocks, ports and crossing of minocta_ctrl (ps, fF)
# ==============================================================================

current_design minocta_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set ref_period 4000.0

# The fastest band at ff runs at 12.01 GHz (ring bench, cover_high_ghz of the
# whole sign-off run of 3bb6d01, schematic netlists). Divided by 12 during the
# search it gives 1.001 GHz, so the feedback clock is timed at 998 ps.
set fb_period 998.0

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_fb  -period $fb_period  [get_ports clk_fb]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set io_budget [expr {0.2 * $ref_period}]
set inputs    [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set outputs   [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 2.0 $outputs

# Port delays count from the mean clock arrival at the registers once the
# tree is built, and from the clock's source before it
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]

set_input_delay  {*}$outside -max $io_budget $inputs
set_input_delay  {*}$outside -min 0.0        $inputs
set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0.0        $outputs

# The reset is asserted asynchronously and released through one synchroniser
# in each domain, so its release is bounded but has no hold check.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.25 * $fb_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Gray-counter crossing
# ------------------------------------------------------------------------------

# The Gray count is the only path from clk_fb to clk_ref. A datapath bound of
# one feedback period keeps the bits' skew within one count, which clock groups
# would drop, and the two-flop synchroniser needs no hold check.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks clk_fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_fb] -to [get_clocks clk_ref]

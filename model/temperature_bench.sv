// ==============================================================================
// temperature_bench.sv   Lock held while the ring drifts between tables
// ==============================================================================
`timescale 1ps/1fs

module temperature_bench;
  import model_params::*;

  localparam int LIMIT_CYCLES = 12500;   // 50 us at 250 MHz
  localparam int WINDOW       = 64;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd5;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [5:0]  band, icp;
  logic [1:0]  div_sel, psel;
  logic        div_rst, preset, cp_en, lock, cal_fail;

  loop_model loop (.*);

  // vctrl refreshed every 250 ps in place of 100 ps between pump events, which
  // halves the run time of the millisecond drifts; on the test tables a
  // 100 us drift gave the same bands, steps and windows and a feedback phase
  // excursion 0.15% apart
  defparam loop.filter.STEP_S = 250e-12;

  real fref_hz, period_ps;
  int  ramp_us, hold_us;

  initial begin
    fref_hz = value("fref_hz");
    period_ps = 1.0e12 / fref_hz;
    forever #(0.5 * period_ps) clk_ref = ~clk_ref;
  end

  task automatic give_up(string reason);
    $display("temperature bench failed: %s", reason);
    $finish;
  endtask

  // ----------------------------------------------------------------------------
  // Monitors from the first lock on
  // ----------------------------------------------------------------------------

  bit      watching = 1'b0;
  int      windows_off = 0;
  int      restarts = 0;
  int      lock_losses = 0;
  realtime last_fb = 0;
  real     error_ps, baseline_ps, excursion_ps;

  always @(posedge loop.ctrl.window_done)
    if (watching && lock && loop.ctrl.window_count != 12'd64) windows_off++;
  always @(posedge div_rst) if (watching) restarts++;
  always @(negedge lock) if (watching) lock_losses++;
  always @(posedge loop.clk_fb) last_fb = $realtime;

  // Feedback edge against the reference edge, wrapped into half a period
  always @(posedge clk_ref) begin
    error_ps = $realtime - last_fb;
    if (error_ps > 0.5 * period_ps) error_ps = error_ps - period_ps;
    if (watching && lock) begin
      if (error_ps - baseline_ps > excursion_ps) excursion_ps = error_ps - baseline_ps;
      if (baseline_ps - error_ps > excursion_ps) excursion_ps = baseline_ps - error_ps;
    end
  end

  // ----------------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------------

  function automatic int steps_taken();
    return int'(reg_rdata[7:0]);
  endfunction

  // heat moved from its present value to TARGET over ramp_us, once a window
  task automatic ramp(real target);
    real first;
    int updates;
    first = loop.ring.heat;
    updates = int'(ramp_us * 1.0e-6 * fref_hz / WINDOW);
    for (int k = 1; k <= updates; k++) begin
      repeat (WINDOW) @(posedge clk_ref);
      loop.ring.heat = first + (target - first) * k / updates;
    end
    repeat (hold_us * 250) @(posedge clk_ref);
  endtask

  task automatic report(string name);
    $display("band_%s = %0d", name, band);
    $display("vctrl_%s = %0.5f", name, loop.vctrl);
    $display("steps_%s = %0d", name, steps_taken());
  endtask

  initial begin
    int waited;
    int mode;
    if (!$value$plusargs("ramp_us=%d", ramp_us)) ramp_us = 1000;
    if (!$value$plusargs("hold_us=%d", hold_us)) hold_us = 20;
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    if (!loop.ring.two_tables) give_up("no +params_hot table");

    // Calibration on table 0
    repeat (8) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    if (mode != 0) begin
      @(negedge clk_ref);
      reg_we = 1'b1;
      reg_addr = 3'd1;
      reg_wdata = 16'(mode);
      @(negedge clk_ref);
      reg_we = 1'b0;
      reg_addr = 3'd5;
    end
    waited = 0;
    while (!lock && waited < LIMIT_CYCLES) begin
      @(posedge clk_ref);
      if (cal_fail) give_up("cal_fail at calibration");
      waited++;
    end
    if (!lock) give_up("no lock at calibration");
    repeat (16 * WINDOW) @(posedge clk_ref);
    $display("icp_start = %0d", icp);
    report("start");

    // Drift to table 1 and back, the feedback phase taken from here on
    baseline_ps = error_ps;
    excursion_ps = 0.0;
    watching = 1'b1;
    ramp(1.0);
    report("far");
    ramp(0.0);
    report("back");

    $display("windows_off = %0d", windows_off);
    $display("restarts = %0d", restarts);
    $display("lock_losses = %0d", lock_losses);
    $display("track_end = %0d", reg_rdata[9]);
    $display("track_stuck = %0d", reg_rdata[10]);
    $display("phase_excursion_ps = %0.2f", excursion_ps);
    $display("assertions = %0d", loop.checks.lock_with_cal_fail + loop.checks.lock_outside_window);
    $display("temperature bench done");
    $finish;
  end

endmodule

// ==============================================================================
// timing_bench.sv   Cold start, relock and mode change times
// ==============================================================================
`timescale 1ps/1fs

module timing_bench;
  import model_params::*;

  localparam int LIMIT_CYCLES = 12500;   // 50 us at 250 MHz

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd4;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [5:0]  band, icp;
  logic [1:0]  div_sel, psel;
  logic        div_rst, preset, cp_en, lock, cal_fail;

  loop_model loop (.*);

  real fref_hz;
  int  mode, next_mode;

  initial begin
    fref_hz = value("fref_hz");
    forever #(0.5e12 / fref_hz) clk_ref = ~clk_ref;
  end

  function automatic int ratio_of(int select);
    return select == 1 ? 14 : (select == 2 ? 12 : 16);
  endfunction

  function automatic real since_us(realtime moment);
    return ($realtime - moment) * 1.0e-6;
  endfunction

  task automatic give_up(string reason);
    $display("timing bench failed: %s", reason);
    $finish;
  endtask

  task automatic write_mode(int value);
    @(negedge clk_ref);
    reg_we = 1'b1;
    reg_addr = 3'd1;
    reg_wdata = 16'(value);
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = 3'd4;
  endtask

  task automatic wait_lock(string step);
    int waited = 0;
    while (!lock && waited < LIMIT_CYCLES) begin
      @(posedge clk_ref);
      if (cal_fail) give_up({step, ": cal_fail"});
      waited++;
    end
    if (!lock) give_up({step, ": no lock in 50 us"});
  endtask

  realtime moment;
  int waited;

  initial begin
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    if (mode < 0 || mode > 2) give_up("mode must be 0, 1 or 2");
    next_mode = (mode + 1) % 3;

    // Cold start, the mode written in the first cycles after reset
    repeat (8) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    moment = $realtime;
    repeat (4) @(posedge clk_ref);
    if (mode != 0) write_mode(mode);
    wait_lock("cold start");
    $display("* cold start: band %0d, icp %0d, vctrl %0.4f V", band, icp, loop.vctrl);
    $display("cold_start_us = %0.3f", since_us(moment));

    // Relock after a kick of four feedback cycles
    repeat (512) @(posedge clk_ref);
    moment = $realtime;
    loop.ring.kick_cycles = 4.0 * ratio_of(mode);
    waited = 0;
    while (lock && waited < 136) begin
      @(posedge clk_ref);
      waited++;
    end
    if (lock) give_up("relock: the kick did not clear lock");
    wait_lock("relock");
    $display("relock_us = %0.3f", since_us(moment));

    // Mode change, timed from the write strobe's clock edge
    repeat (512) @(posedge clk_ref);
    @(negedge clk_ref);
    moment = $realtime + 0.5e12 / fref_hz;
    write_mode(next_mode);
    wait_lock("mode change");
    if (div_sel != next_mode) give_up("mode change: div_sel not set");
    $display("* mode change from %0d to %0d: band %0d, icp %0d", mode, next_mode, band, icp);
    $display("mode_change_us = %0.3f", since_us(moment));

    $display("assertions = %0d", loop.checks.lock_with_cal_fail + loop.checks.lock_outside_window);
    $finish;
  end

endmodule

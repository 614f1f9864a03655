// ==============================================================================
// tb_loop.sv   Closed-loop self-checking bench of minocta_ctrl
// ==============================================================================
`timescale 1ps/1fs

module tb_loop;
  import model_params::*;

  // Reference cycles
  localparam int LOCK_LIMIT    = 6250;    // 25 us at 250 MHz
  localparam int FAIL_LIMIT    = 20000;
  localparam int WINDOW        = 64;
  localparam int TRACK_WINDOWS = 16;
  localparam int GAIN_WINDOW   = 384;
  localparam int TRIM_RESET    = 190;
  localparam int BY_RULE       = -2;

  // Register addresses
  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] MODE     = 3'd1;
  localparam logic [2:0] BAND_OVR = 3'd2;
  localparam logic [2:0] TRIM     = 3'd3;
  localparam logic [2:0] STATUS   = 3'd4;
  localparam logic [2:0] TRACK    = 3'd5;

  // ----------------------------------------------------------------------------
  // Loop and reference
  // ----------------------------------------------------------------------------

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = STATUS;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [5:0]  band, icp;
  logic [1:0]  div_sel, psel;
  logic        div_rst, preset, cp_en, lock, cal_fail;

  loop_model loop (.*);

  real fref_hz, half_ps, preset_low, preset_mid, preset_high, vdd;

  initial begin
    fref_hz     = value("fref_hz");
    vdd         = value("vdd");
    preset_low  = value("preset_low_v");
    preset_mid  = value("preset_mid_v");
    preset_high = value("preset_high_v");
    half_ps     = 0.5e12 / fref_hz;
    forever #(half_ps) clk_ref = ~clk_ref;
  end

  // ----------------------------------------------------------------------------
  // Feedback clock driven by the testbench
  // ----------------------------------------------------------------------------

  // Fixed frequency (forced_hz), or a stand-in oscillator that follows the
  // logic's outputs (follow). swallow drops the next rising edge.
  real  forced_hz = 0.0;
  bit   follow = 1'b0;
  bit   swallow = 1'b0;
  bit   aligned = 1'b0;
  logic forced_fb = 1'b0;

  // Stand-in counts: 64 + slope (band - center) in a window of 64 cycles at
  // the middle preset, and fixed counts over the gain window at the low and
  // the high preset
  real stand_in_center;
  real stand_in_slope;
  int  stand_in_low;
  int  stand_in_high;

  function automatic real stand_in_hz();
    if (cp_en)
      return fref_hz;
    if (psel == 2'd0)
      return fref_hz * stand_in_low / real'(GAIN_WINDOW);
    if (psel == 2'd2)
      return fref_hz * stand_in_high / real'(GAIN_WINDOW);
    return fref_hz * (64.0 + stand_in_slope * (real'(band) - stand_in_center)) / 64.0;
  endfunction

  initial forever begin
    real hz;
    if (!follow && forced_hz <= 0.0) begin
      forced_fb = 1'b0;
      @(forced_hz or follow);
    end else begin
      // Stand-in edges 100 ps after the reference edge once the pump runs
      if (follow && cp_en && !aligned) begin
        @(posedge clk_ref);
        #100;
        aligned = 1'b1;
      end
      if (!cp_en) aligned = 1'b0;
      hz = follow ? stand_in_hz() : forced_hz;
      if (swallow)
        swallow = 1'b0;
      else
        forced_fb = 1'b1;
      #(0.5e12 / hz) forced_fb = 1'b0;
      #(0.5e12 / hz);
    end
  end

  // ----------------------------------------------------------------------------
  // Monitors
  // ----------------------------------------------------------------------------

  int cycle;
  int starts;
  int lock_rises;
  int band_changes;
  int band_change_cycle [0:15];
  int psel_low_cycle, psel_high_cycle, pump_code_cycle, release_cycle, lock_cycle;
  int lock_falls;

  always @(posedge clk_ref) cycle++;
  always @(negedge lock) if (rst_n) lock_falls++;
  always @(posedge div_rst) if (rst_n) starts++;
  always @(posedge lock) begin
    lock_rises++;
    lock_cycle = cycle;
  end
  always @(band) if (rst_n && !div_rst && band_changes < 16) begin
    band_change_cycle[band_changes] = cycle;
    band_changes++;
  end
  always @(psel) begin
    if (psel == 2'd0) psel_low_cycle = cycle;
    if (psel == 2'd2) psel_high_cycle = cycle;
    if (psel == 2'd1 && preset && psel_high_cycle > psel_low_cycle && pump_code_cycle < psel_high_cycle)
      pump_code_cycle = cycle;
  end
  always @(posedge cp_en) release_cycle = cycle;

  // Watchdog case: the ring falls 10% slow whenever the pump runs
  bit slow_when_released = 1'b0;
  always @(cp_en) if (slow_when_released) loop.ring.scale = cp_en ? 0.9 : 1.0;

  // ----------------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------------

  int failures = 0;

  task automatic result(string name, bit ok, string reason);
    if (ok)
      $display("case %s: pass", name);
    else begin
      $display("case %s: FAIL %s", name, reason);
      failures++;
    end
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk_ref);
  endtask

  // Reset with the ring scaled, every testbench drive removed
  task automatic start(real scale, bit drive = 1'b0, bit stand_in = 1'b0);
    @(negedge clk_ref);
    rst_n = 1'b0;
    reg_we = 1'b0;
    slow_when_released = 1'b0;
    forced_hz = 0.0;
    follow = stand_in;
    swallow = 1'b0;
    stand_in_center = 40.0;
    stand_in_slope = 0.256;
    stand_in_low = 420;
    stand_in_high = 349;
    loop.ring.scale = scale;
    loop.ring.park = drive;
    loop.monitor.stuck = 0;
    if (drive)
      force loop.clk_fb_logic = forced_fb;
    else
      release loop.clk_fb_logic;
    cycles(8);
    @(negedge clk_ref);
    cycle = 0;
    starts = 1;
    lock_rises = 0;
    lock_falls = 0;
    band_changes = 0;
    psel_low_cycle = -1;
    psel_high_cycle = -1;
    pump_code_cycle = -1;
    release_cycle = -1;
    lock_cycle = -1;
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic write(logic [2:0] address, logic [15:0] data);
    @(negedge clk_ref);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  task automatic read(logic [2:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = STATUS;
  endtask

  // Starts at scale 1 and waits for lock; without it the case NAME fails
  // with "no lock before the WHAT"
  task automatic locked_start(string name, string what, output bit locked);
    bit failed;
    start(1.0);
    settle(LOCK_LIMIT, locked, failed);
    if (!locked)
      result(name, 1'b0, {"no lock before the ", what});
  endtask

  // Waits for lock or cal_fail, whichever comes first
  task automatic settle(int limit, output bit locked, output bit failed);
    int waited = 0;
    while (!lock && !cal_fail && waited < limit) begin
      @(posedge clk_ref);
      waited++;
    end
    locked = lock;
    failed = cal_fail;
  endtask

  // Waits for lock to fall, returns the cycles taken or -1
  task automatic lock_lost(int limit, output int taken);
    taken = -1;
    for (int k = 1; k <= limit; k++) begin
      @(posedge clk_ref);
      if (!lock) begin
        taken = k;
        return;
      end
    end
  endtask

  // Outputs of the sequence's first state, checked for a few cycles
  task automatic restarted(logic [1:0] mode, output bit ok);
    ok = 1'b0;
    for (int k = 0; k < 4 && !ok; k++) begin
      @(posedge clk_ref);
      #1;
      ok = div_rst && preset && psel == 2'd1 && !cp_en && !lock && !cal_fail &&
           band == 6'd32 && div_sel == mode;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Expected values from the ring table
  // ----------------------------------------------------------------------------

  function automatic int ratio_of(logic [1:0] mode);
    return mode == 2'd1 ? 14 : (mode == 2'd2 ? 12 : 16);
  endfunction

  function automatic real band_hz(int code, real v);
    return loop.ring.scale * loop.ring.tuning(code, v);
  endfunction

  // Pump code of gain counts l, m and h over the gain window, or -1 where
  // they do not calibrate
  function automatic int rule_code(longint low, longint middle, longint high, int target);
    longint delta, denominator, code;
    if (low < GAIN_WINDOW + 1 || high > GAIN_WINDOW - 1) return -1;
    delta = low - high;
    denominator = delta * delta - 4 * (low - 2 * middle + high) * (middle - GAIN_WINDOW);
    code = (24 * target * delta + denominator) / (2 * denominator);
    return code < 1 ? 1 : (code > 63 ? 63 : int'(code));
  endfunction

  // Every count may read as itself or one more, so the codes of all eight
  // readings are allowed
  task automatic codes_allowed(int code, real low, real middle, real high, int target,
                               output bit allowed, output string expected);
    int candidate;
    allowed = 1'b0;
    expected = "";
    for (int reading = 0; reading < 8; reading++) begin
      candidate = rule_code(longint'($floor(low)) + reading[2], longint'($floor(middle)) + reading[1],
                            longint'($floor(high)) + reading[0], target);
      if (candidate < 0) continue;
      expected = {expected, $sformatf(" %0d", candidate)};
      if (candidate == code) allowed = 1'b1;
    end
  endtask

  task automatic pump_code_allowed(int code, int kept, logic [1:0] mode, int target,
                                  output bit allowed, output string expected);
    real scale;
    scale = real'(GAIN_WINDOW) / ratio_of(mode) / fref_hz;
    codes_allowed(code, scale * band_hz(kept, preset_low), scale * band_hz(kept, preset_mid),
                  scale * band_hz(kept, preset_high), target, allowed, expected);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  // Lock from reset in one mode, with the pump code against the rule
  task automatic case_mode_lock(logic [1:0] mode, int target);
    bit locked, failed, allowed;
    string name, expected, reason;
    int kept, code, rises;
    name = $sformatf("lock_mode%0d", mode);
    start(1.0);
    if (mode != 2'd0) write(MODE, {14'd0, mode});
    if (target != TRIM_RESET) begin
      write(TRIM, 16'(target));
      name = $sformatf("pump_code_trim%0d", target);
    end
    settle(LOCK_LIMIT, locked, failed);
    if (!locked) begin
      result(name, 1'b0, failed ? "cal_fail, no lock" : "no lock in 25 us");
      return;
    end
    kept = band;
    code = icp;
    rises = lock_rises;
    cycles(TRACK_WINDOWS * WINDOW);
    pump_code_allowed(code, kept, mode, target, allowed, expected);
    reason = "";
    if (div_sel != mode)
      reason = $sformatf("div_sel %0d", div_sel);
    else if (!lock || lock_rises != rises)
      reason = "lock lost in 16 windows";
    else if (reg_rdata != {1'b1, 1'b0, 6'(kept), 2'b00, 6'(code)})
      reason = $sformatf("STATUS reads %h", reg_rdata);
    else if (!allowed)
      reason = $sformatf("icp %0d in band %0d, rule gives%s", code, kept, expected);
    if (mode == 2'd0 && target == TRIM_RESET)
      $display("* mode 0: lock %0.2f us after reset, band %0d, icp %0d, vctrl %0.4f V",
               lock_cycle / fref_hz * 1.0e6, kept, code, loop.vctrl);
    result(name, reason == "", reason);
  endtask

  task automatic case_band_override(int code);
    bit locked, failed, stayed;
    string reason;
    start(1.0);
    write(BAND_OVR, 16'h0040 | 16'(code));
    band_changes = 0;
    settle(LOCK_LIMIT, locked, failed);
    stayed = band == code;
    cycles(4 * WINDOW);
    reason = "";
    if (!locked)
      reason = failed ? "cal_fail, no lock" : "no lock in 25 us";
    else if (!stayed || band != code)
      reason = $sformatf("band %0d in place of %0d", band, code);
    else if (band_changes > 2)
      reason = $sformatf("%0d band changes, a search ran", band_changes);
    result($sformatf("band_override_%0d", code), reason == "", reason);
  endtask

  // Target placed at fraction x of the widest band step at the middle preset
  task automatic case_band_step(string name, real x);
    bit locked, failed;
    string reason;
    real step, widest, target, point;
    int lower;
    widest = 0.0;
    lower = 0;
    for (int b = 0; b < 63; b++) begin
      step = loop.ring.tuning(b + 1, preset_mid) / loop.ring.tuning(b, preset_mid);
      if (step > widest) begin
        widest = step;
        lower = b;
      end
    end
    target = 16.0 * fref_hz;
    point = loop.ring.tuning(lower, preset_mid) +
            x * (loop.ring.tuning(lower + 1, preset_mid) - loop.ring.tuning(lower, preset_mid));
    start(target / point);
    settle(LOCK_LIMIT, locked, failed);
    reason = "";
    if (!locked)
      reason = failed ? "cal_fail, no lock" : "no lock in 25 us";
    else if (x < 0.3 && band != lower)
      reason = $sformatf("band %0d kept, band %0d is nearer", band, lower);
    else if (x > 0.7 && band != lower + 1)
      reason = $sformatf("band %0d kept, band %0d is nearer", band, lower + 1);
    else if (band != lower && band != lower + 1)
      reason = $sformatf("band %0d kept, outside bands %0d and %0d", band, lower, lower + 1);
    result(name, reason == "", reason);
  endtask

  // Target at the fast end of band 63 (outside) or just under its middle preset
  task automatic case_top_edge(string name, real target_over_band);
    bit locked, failed, reachable;
    string reason;
    real target, scale;
    target = 16.0 * fref_hz;
    scale = target_over_band < 0.0 ? target / loop.ring.tuning(63, 0.0)
                                    : target / (target_over_band * loop.ring.tuning(63, preset_mid));
    reachable = scale * loop.ring.tuning(63, preset_mid) >= target;
    start(scale);
    settle(FAIL_LIMIT, locked, failed);
    reason = "";
    if (locked && failed)
      reason = "lock and cal_fail together";
    else if (reachable && !locked)
      reason = "no lock";
    else if (reachable && band != 6'd63)
      reason = $sformatf("lock in band %0d", band);
    else if (!reachable && locked)
      reason = "lock with the target outside band 63";
    else if (!reachable && !failed)
      reason = "neither lock nor cal_fail";
    result(name, reason == "", reason);
  endtask

  // MODE write at a cycle after reset, in the state named
  task automatic case_mode_write(string state, int at, logic [1:0] mode);
    bit locked, failed, ok, in_state;
    string reason;
    start(1.0);
    cycles(at - cycle);
    if (state == "divider_reset")
      in_state = div_rst;
    else if (state == "search" || state == "bracket_low" || state == "bracket_high" ||
             state == "gain_middle")
      in_state = preset && psel == 2'd1 && !div_rst && !cp_en;
    else if (state == "gain_low")
      in_state = preset && psel == 2'd0;
    else if (state == "gain_high")
      in_state = preset && psel == 2'd2;
    else if (state == "pump_code")
      in_state = preset && psel == 2'd1 && !cp_en && pump_code_cycle > 0;
    else if (state == "track")
      in_state = cp_en && !lock;
    else
      in_state = lock;
    write(MODE, {14'd0, mode});
    restarted(mode, ok);
    settle(LOCK_LIMIT, locked, failed);
    reason = "";
    if (!in_state)
      reason = $sformatf("not in state %s at cycle %0d", state, at);
    else if (!ok)
      reason = "sequence did not restart";
    else if (!locked)
      reason = $sformatf("no lock in mode %0d after the write", mode);
    else if (div_sel != mode)
      reason = $sformatf("div_sel %0d", div_sel);
    result($sformatf("mode_write_%s", state), reason == "", reason);
  endtask

  task automatic case_mode_write_failed();
    bit locked, failed, stopped, ok;
    string reason;
    start(0.35);
    settle(FAIL_LIMIT, locked, stopped);
    loop.ring.scale = 1.0;
    write(MODE, 16'd2);
    restarted(2'd2, ok);
    settle(LOCK_LIMIT, locked, failed);
    reason = "";
    if (!stopped)
      reason = "no cal_fail before the write";
    else if (!ok)
      reason = "sequence did not restart from cal_fail";
    else if (!locked)
      reason = "no lock in mode 2 after the write";
    result("mode_write_failed", reason == "", reason);
  endtask

  // With the loop disabled a write restarts into the idle state
  task automatic case_mode_write_idle();
    bit locked, failed, ok;
    string reason;
    start(1.0);
    write(CTRL, 16'd0);
    cycles(100);
    write(MODE, 16'd1);
    restarted(2'd1, ok);
    cycles(2 * TRACK_WINDOWS * WINDOW);
    reason = "";
    if (!ok)
      reason = "sequence did not restart";
    else if (lock || cp_en || !preset || psel != 2'd1 || band != 6'd32 || cal_fail)
      reason = "outputs left the idle state";
    write(CTRL, 16'd1);
    settle(LOCK_LIMIT, locked, failed);
    if (reason == "" && !(locked && div_sel == 2'd1))
      reason = "no lock in mode 1 after enable";
    result("mode_write_idle", reason == "", reason);
  endtask

  // Feedback clock replaced after lock: a constant error or a stop
  task automatic case_after_lock(string name, real ratio);
    bit locked;
    string reason;
    int taken, limit, starts_before;
    locked_start(name, "change", locked);
    if (!locked) return;
    // Taken over at a feedback edge, held high, so no edge is added or lost
    @(posedge loop.clk_fb);
    forced_fb = 1'b1;
    force loop.clk_fb_logic = forced_fb;
    forced_hz = ratio * fref_hz;
    starts_before = starts;

    // A slip every 333 cycles reads 63 in one window of about six
    limit = ratio > 0.0 ? 10 * WINDOW : 2 * WINDOW + 8;
    lock_lost(limit, taken);
    cycles(4);
    reason = "";
    if (taken < 0)
      reason = $sformatf("lock held %0d cycles", limit);
    else if (starts == starts_before || !preset || cp_en)
      reason = "lock lost, sequence not restarted";
    else if (ratio == 0.0) begin
      // A zero count reads slow, so the first search step goes up
      for (int k = 0; k < 4 * WINDOW && band == 6'd32; k++)
        @(posedge clk_ref);
      if (band != 6'd48)
        reason = $sformatf("first search step gave band %0d, not 48", band);
    end
    if (taken > 0)
      $display("* %s: lock lost %0d cycles after the change", name, taken);
    result(name, reason == "", reason);
  endtask

  task automatic case_phase_kick();
    bit locked, failed;
    string reason;
    int taken;
    locked_start("phase_kick", "kick", locked);
    if (!locked) return;
    // Four feedback cycles, more than the loop can win back in one window
    loop.ring.kick_cycles = 4.0 * ratio_of(div_sel);
    lock_lost(2 * WINDOW + 8, taken);
    settle(LOCK_LIMIT, locked, failed);
    reason = "";
    if (taken < 0)
      reason = "four feedback cycles slipped, lock held";
    else if (!locked)
      reason = "no lock again";
    result("phase_kick", reason == "", reason);
  endtask

  // Counts held at one value from reset: no lock, cal_fail after three restarts
  task automatic case_stuck(int count);
    bit locked, failed;
    string reason;
    start(1.0, 1'b1);
    forced_hz = fref_hz * count / 64.0;
    settle(FAIL_LIMIT, locked, failed);
    cycles(2 * WINDOW);
    reason = "";
    if (lock_rises != 0)
      reason = "lock declared";
    else if (!cal_fail)
      reason = "no cal_fail";
    else if (starts != 4)
      reason = $sformatf("%0d sequence starts before cal_fail, not 4", starts);
    else if (cp_en || !preset || psel != 2'd1)
      reason = "not stopped with the pump off at the middle preset";
    result($sformatf("stuck_%0d", count), reason == "", reason);
  endtask

  // Calibration that cannot succeed: every band slow, or a slow override band
  task automatic case_impossible(string name, real scale, int override);
    bit locked, failed;
    string reason;
    start(scale);
    if (override >= 0) write(BAND_OVR, 16'h0040 | 16'(override));
    settle(FAIL_LIMIT, locked, failed);
    cycles(4 * WINDOW);
    reason = "";
    if (lock_rises != 0)
      reason = "lock declared";
    else if (!cal_fail)
      reason = "no cal_fail";
    else if (starts != 4)
      reason = $sformatf("%0d sequence starts before cal_fail, not 4", starts);
    result(name, reason == "", reason);
  endtask

  task automatic case_watchdog();
    bit locked, failed;
    string reason;
    int first_release, first_restart;
    bit released;
    start(1.0);
    slow_when_released = 1'b1;
    while (!cp_en && cycle < LOCK_LIMIT) @(posedge clk_ref);
    first_release = cycle;
    released = cp_en;
    while (cp_en && cycle < first_release + 2 * TRACK_WINDOWS * WINDOW) @(posedge clk_ref);
    first_restart = cycle;
    settle(FAIL_LIMIT, locked, failed);
    slow_when_released = 1'b0;
    reason = "";
    if (lock_rises != 0)
      reason = "lock declared";
    else if (!released)
      reason = "pump never released";
    else if (first_restart - first_release < TRACK_WINDOWS * WINDOW ||
             first_restart - first_release > TRACK_WINDOWS * WINDOW + 40)
      reason = $sformatf("restart %0d cycles after the release", first_restart - first_release);
    else if (!cal_fail)
      reason = "no cal_fail";
    else if (starts != 4)
      reason = $sformatf("%0d sequence starts before cal_fail, not 4", starts);
    result("watchdog", reason == "", reason);
  endtask

  task automatic case_disable();
    bit locked, failed;
    string reason;
    start(1.0);
    settle(LOCK_LIMIT, locked, failed);
    write(CTRL, 16'd0);
    cycles(2 * TRACK_WINDOWS * WINDOW);
    reason = "";
    if (!locked)
      reason = "no lock before the write";
    else if (lock || cp_en || !preset || psel != 2'd1 || band != 6'd32 || cal_fail)
      reason = "outputs not at the idle state";
    write(CTRL, 16'd1);
    settle(LOCK_LIMIT, locked, failed);
    if (reason == "" && !locked)
      reason = "no lock after enable";
    result("ctrl_disable", reason == "", reason);
  endtask

  // Stand-in with exact counts: bracket choice, gain margins and the pump code
  task automatic case_exact(string name, real center, real slope, int low, int high,
                            int target, int kept, int code);
    bit locked, failed, allowed;
    string reason, expected;
    int chosen;
    real middle;
    start(1.0, 1'b1, 1'b1);
    stand_in_center = center;
    stand_in_slope = slope;
    stand_in_low = low;
    stand_in_high = high;
    if (target != TRIM_RESET) write(TRIM, 16'(target));
    chosen = -1;
    while (!lock && !cal_fail && cycle < FAIL_LIMIT) begin
      @(posedge clk_ref);
      if (psel == 2'd0 && preset) chosen = band;
    end
    allowed = 1'b1;
    if (code == BY_RULE) begin
      middle = real'(GAIN_WINDOW) * (64.0 + slope * (real'(chosen) - center)) / 64.0;
      codes_allowed(icp, real'(low), middle, real'(high), target, allowed, expected);
    end
    reason = "";
    if (code == -1) begin
      if (lock_rises != 0)
        reason = "lock with the target outside the gain counts";
      else if (!cal_fail)
        reason = "no cal_fail";
    end else if (!lock)
      reason = cal_fail ? "cal_fail, no lock" : "no lock";
    else if (kept >= 0 && chosen != kept)
      reason = $sformatf("band %0d kept, not %0d", chosen, kept);
    else if (!allowed)
      reason = $sformatf("icp %0d in band %0d, rule gives%s", icp, chosen, expected);
    else if (code != BY_RULE && icp != code)
      reason = $sformatf("icp %0d, not %0d", icp, code);
    else if (lock_cycle - release_cycle < 4 * WINDOW)
      reason = $sformatf("lock %0d cycles after the release, before four windows",
                         lock_cycle - release_cycle);
    result(name, reason == "", reason);
  endtask

  // Stand-in pair: band LOWER and the band above run at RATIO_LOW and
  // RATIO_HIGH of the target at the middle preset
  task automatic case_pair(string name, int lower, real ratio_low, real ratio_high, int kept);
    real center, slope;
    slope = 64.0 * (ratio_high - ratio_low);
    center = real'(lower) + (1.0 - ratio_low) / (ratio_high - ratio_low);
    case_exact(name, center, slope, 420, 349, TRIM_RESET, kept, BY_RULE);
  endtask

  // One dropped feedback edge at every cycle of a window must clear lock
  task automatic case_gapless();
    bit locked, failed;
    int taken, missed;
    string reason;
    missed = 0;
    reason = "";
    for (int offset = 0; offset < WINDOW; offset++) begin
      start(1.0, 1'b1, 1'b1);
      settle(LOCK_LIMIT, locked, failed);
      if (!locked) begin
        reason = $sformatf("no lock with the stand-in oscillator at offset %0d", offset);
        break;
      end
      cycles(offset);
      swallow = 1'b1;
      lock_lost(2 * WINDOW + 8, taken);
      if (taken < 0) begin
        if (missed == 0)
          reason = $sformatf("edge dropped %0d cycles after lock went uncounted", offset);
        missed++;
      end
    end
    if (missed > 1)
      reason = {reason, $sformatf(", %0d offsets in all", missed)};
    result("windows_gapless", reason == "", reason);
  endtask

  // ----------------------------------------------------------------------------
  // Band tracking in lock
  // ----------------------------------------------------------------------------

  // The ring's frequency moved from its present scale to TARGET_SCALE over MICROSECONDS
  // in steps of one microsecond, as the die's temperature moves it
  task automatic drift(real target_scale, int microseconds);
    real first;
    first = loop.ring.scale;
    for (int k = 1; k <= microseconds; k++) begin
      cycles(250);
      loop.ring.scale = first + (target_scale - first) * k / microseconds;
    end
  endtask

  task automatic track_fields(output int steps, output bit enabled, output bit at_end, output bit stuck);
    logic [15:0] data;
    read(TRACK, data);
    steps   = data[7:0];
    enabled = data[8];
    at_end  = data[9];
    stuck   = data[10];
  endtask

  // Drift to TARGET_SCALE of the ring's scale in lock: lock held, each step counted
  task automatic case_track_drift(string name, real target_scale, int microseconds);
    bit locked, enabled, at_end, stuck;
    string reason;
    int first_band, steps, starts_before;
    locked_start(name, "drift", locked);
    if (!locked) return;
    first_band = band;
    starts_before = starts;
    drift(target_scale, microseconds);
    cycles(8 * WINDOW);
    track_fields(steps, enabled, at_end, stuck);
    reason = "";
    if (lock_falls != 0 || starts != starts_before)
      reason = $sformatf("lock lost %0d times, %0d restarts", lock_falls, starts - starts_before);
    else if (steps < 2)
      reason = $sformatf("%0d band steps", steps);
    else if (target_scale < 1.0 && band != first_band + steps)
      reason = $sformatf("band %0d after %0d steps up from %0d", band, steps, first_band);
    else if (target_scale > 1.0 && band != first_band - steps)
      reason = $sformatf("band %0d after %0d steps down from %0d", band, steps, first_band);
    else if (!enabled || at_end || stuck)
      reason = $sformatf("TRACK enable %0d, end %0d, stuck %0d", enabled, at_end, stuck);
    else if (loop.vctrl < loop.monitor.level_low || loop.vctrl > loop.monitor.level_high)
      reason = $sformatf("vctrl %0.4f V outside the tracking band", loop.vctrl);
    $display("* %s: %0d steps, band %0d to %0d, vctrl %0.4f V", name, steps, first_band, band, loop.vctrl);
    result(name, reason == "", reason);
  endtask

  // A monitor held at one side: one step, then the stuck bit and no more
  task automatic case_track_stuck(string name, int side);
    bit locked, enabled, at_end, stuck;
    string reason;
    int first_band, steps, starts_before;
    locked_start(name, "fault", locked);
    if (!locked) return;
    first_band = band;
    starts_before = starts;
    loop.monitor.stuck = side;
    cycles(40 * WINDOW);
    track_fields(steps, enabled, at_end, stuck);
    loop.monitor.stuck = 0;
    reason = "";
    if (lock_falls != 0 || starts != starts_before)
      reason = $sformatf("lock lost %0d times, %0d restarts", lock_falls, starts - starts_before);
    else if (steps != 1 || band != (side == 2 ? first_band - 1 : first_band + 1))
      reason = $sformatf("%0d steps, band %0d from %0d", steps, band, first_band);
    else if (!stuck || at_end)
      reason = $sformatf("TRACK stuck %0d, end %0d", stuck, at_end);
    result(name, reason == "", reason);
  endtask

  // Lock in band 63 with the monitor reading low: no step, the end bit set
  task automatic case_track_top_end();
    bit locked, failed, enabled, at_end, stuck;
    string reason;
    int steps;
    start(16.0 * fref_hz / (0.999 * loop.ring.tuning(63, preset_mid)));
    settle(LOCK_LIMIT, locked, failed);
    if (!locked || band != 6'd63) begin
      result("track_top_end", 1'b0, $sformatf("no lock in band 63 (band %0d)", band));
      return;
    end
    loop.monitor.stuck = 1;
    cycles(12 * WINDOW);
    track_fields(steps, enabled, at_end, stuck);
    loop.monitor.stuck = 0;
    reason = "";
    if (lock_falls != 0)
      reason = "lock lost";
    else if (band != 6'd63 || steps != 0)
      reason = $sformatf("band %0d after %0d steps", band, steps);
    else if (!at_end || stuck)
      reason = $sformatf("TRACK end %0d, stuck %0d", at_end, stuck);
    result("track_top_end", reason == "", reason);
  endtask

  // TRACK written while the ring drifts: no restart, no step while disabled
  task automatic case_track_write();
    bit locked, enabled, at_end, stuck;
    string reason;
    int starts_before, steps_before, steps_off, steps;
    locked_start("track_write", "drift", locked);
    if (!locked) return;
    starts_before = starts;
    drift(0.97, 30);
    write(TRACK, 16'h0000);
    track_fields(steps_before, enabled, at_end, stuck);
    drift(0.95, 20);
    track_fields(steps_off, enabled, at_end, stuck);
    write(TRACK, 16'h0100);
    drift(0.92, 30);
    cycles(8 * WINDOW);
    track_fields(steps, enabled, at_end, stuck);
    reason = "";
    if (lock_falls != 0 || starts != starts_before)
      reason = $sformatf("lock lost %0d times, %0d restarts", lock_falls, starts - starts_before);
    else if (steps_off != steps_before)
      reason = $sformatf("%0d steps while disabled", steps_off - steps_before);
    else if (steps <= steps_off || !enabled)
      reason = $sformatf("no step after enable (%0d, enable %0d)", steps, enabled);
    result("track_write", reason == "", reason);
  endtask

  // One reading low at a window's end: one step there, the next windows count 64
  task automatic case_track_window_end();
    bit locked, enabled, at_end, stuck;
    string reason;
    int first_band, steps, changed_at, done_at;
    locked_start("track_window_end", "step", locked);
    if (!locked) return;
    first_band = band;
    @(posedge loop.ctrl.window_done);
    loop.monitor.stuck = 1;
    @(posedge loop.ctrl.window_done);
    done_at = cycle;
    loop.monitor.stuck = 0;
    // Sampled after the edge's register updates
    while (band == first_band && cycle < done_at + 4) begin
      @(posedge clk_ref);
      #1;
    end
    changed_at = cycle;
    cycles(24 * WINDOW);
    track_fields(steps, enabled, at_end, stuck);
    reason = "";
    if (lock_falls != 0)
      reason = "lock lost after the step";
    else if (steps != 1 || band != first_band + 1)
      reason = $sformatf("%0d steps, band %0d from %0d", steps, band, first_band);
    else if (changed_at - done_at > 1)
      reason = $sformatf("band changed %0d cycles after the window's end", changed_at - done_at);
    else if (stuck || at_end)
      reason = $sformatf("TRACK stuck %0d, end %0d", stuck, at_end);
    result("track_window_end", reason == "", reason);
  endtask

  // Band override: the monitor is not read
  task automatic case_track_override();
    bit locked, failed, enabled, at_end, stuck;
    string reason;
    int steps;
    start(1.0);
    write(BAND_OVR, 16'h0040 | 16'd39);
    settle(LOCK_LIMIT, locked, failed);
    loop.monitor.stuck = 2;
    cycles(12 * WINDOW);
    track_fields(steps, enabled, at_end, stuck);
    loop.monitor.stuck = 0;
    reason = "";
    if (!locked)
      reason = "no lock in band 39";
    else if (band != 6'd39 || steps != 0 || stuck)
      reason = $sformatf("band %0d, %0d steps, stuck %0d", band, steps, stuck);
    result("track_off_in_override", reason == "", reason);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  // Write cycles inside each state, taken from the mode 0 lock run
  int search_at, bracket_low_at, bracket_high_at, gain_middle_at, gain_low_at, gain_high_at;
  int pump_code_at, track_at, locked_at;

  // A hung case ends the run without a total, which the runner counts as a failure
  initial begin
    #(10.0e9);
    $display("tb_loop: simulation time limit of 10 ms reached");
    $fatal(1);
  end

  initial begin
    #1;

    // Lock in every mode, pump code against the rule
    case_mode_lock(2'd0, TRIM_RESET);
    // Each bracket window takes 146 cycles (16 settle, 1 start, 128 counted,
    // 1 to act) and the middle gain window 402, so the two bracket states lie
    // 571 and 426 cycles before the low preset
    search_at       = band_changes > 1 ? band_change_cycle[1] + 8 : -1;
    bracket_low_at  = psel_low_cycle - 571;
    bracket_high_at = psel_low_cycle - 426;
    gain_middle_at  = psel_low_cycle - 100;
    gain_low_at     = psel_low_cycle + 300;
    gain_high_at    = psel_high_cycle + 300;
    pump_code_at    = pump_code_cycle + 2;
    track_at        = release_cycle + 100;
    locked_at       = lock_cycle + 100;
    case_mode_lock(2'd1, TRIM_RESET);
    case_mode_lock(2'd2, TRIM_RESET);
    case_mode_lock(2'd0, 200);
    case_mode_lock(2'd2, 60);

    // Bands
    case_band_override(38);
    case_band_step("band_midway", 0.5);
    case_band_step("band_near_lower", 0.15);
    case_band_step("band_near_upper", 0.85);
    case_top_edge("top_edge_outside", -1.0);
    case_top_edge("top_edge_inside", 0.999);

    // MODE write in every state of the sequence
    case_mode_write("divider_reset", 2, 2'd1);
    case_mode_write("search", search_at, 2'd2);
    case_mode_write("bracket_low", bracket_low_at, 2'd1);
    case_mode_write("bracket_high", bracket_high_at, 2'd2);
    case_mode_write("gain_middle", gain_middle_at, 2'd1);
    case_mode_write("gain_low", gain_low_at, 2'd2);
    case_mode_write("gain_high", gain_high_at, 2'd1);
    case_mode_write("pump_code", pump_code_at, 2'd2);
    case_mode_write("track", track_at, 2'd1);
    case_mode_write("locked", locked_at, 2'd2);
    case_mode_write_failed();
    case_mode_write_idle();

    // Loss of lock
    case_after_lock("frequency_error_0p3pct", 0.997);
    case_after_lock("stopped_feedback", 0.0);
    case_phase_kick();

    // Failed calibration
    case_stuck(63);
    case_stuck(65);
    case_impossible("calibration_impossible", 0.35, -1);
    case_impossible("calibration_slow_override", 1.0, 20);
    case_watchdog();
    case_disable();

    // Exact counts from the stand-in oscillator
    // Columns: center, slope, low and high gain counts, TRIM, band and icp
    // expected (-1 band: not checked, -1 icp: cal_fail expected, BY_RULE
    // icp: the rule at any reading). The middle gain count is
    // 384 + 6 slope (band - center), so the bracket cases count 390, 378
    // and 390 there.
    case_exact("bracket_tie_keeps_higher", 40.5,    2.0,   420,  349,  TRIM_RESET, 41, 31);
    case_exact("bracket_nearer_lower",     40.25,   4.0,   420,  349,  TRIM_RESET, 40, 30);
    case_exact("bracket_nearer_upper",     40.75,   4.0,   420,  349,  TRIM_RESET, 41, 31);
    case_exact("pump_code_exact",          40.0,    4.0,   422,  346,  TRIM_RESET, 40, 30);
    case_exact("pump_code_rounds_up",      40.0,    4.0,   408,  360,  TRIM_RESET, 40, 48);
    case_exact("pump_code_clamp_high",     40.0,    4.0,   392,  376,  255,        40, 63);
    case_exact("pump_code_clamp_low",      40.0,    4.0,   422,  346,  1,          40, 1);
    case_exact("gain_margin_met",          40.0,    4.0,   385,  383,  1,          40, 6);
    case_exact("gain_margin_low_short",    40.0,    4.0,   384,  340,  TRIM_RESET, -1, -1);
    case_exact("gain_margin_high_short",   40.0,    4.0,   428,  384,  TRIM_RESET, -1, -1);

    // Slope at the lock point: delta 64 and curvature 16 with the middle count
    // 6 over (390) and 6 under (378) the target, and curvature -16 under it.
    // The chord alone gives 36, and a correction of the wrong sign 33 and 39.
    case_exact("gain_local_fast_middle",   39.75,   4.0,   430,  366,  TRIM_RESET, 40, 39);
    case_exact("gain_local_slow_middle",   40.25,   4.0,   418,  354,  TRIM_RESET, 40, 33);
    case_exact("gain_local_concave",       40.25,   4.0,   402,  338,  TRIM_RESET, 40, 39);

    // Pairs that only the bracket window tells apart: the slow and cold
    // crossing in mode 1 (63 and 65 over 64 cycles, 127 and 131 over 128),
    // distances 0.75 and 1.65 counts over 64 cycles (126.5 and 131.3 over 128),
    // and 61.95 against 65.1 the other way round. The last pair ties at 125 and
    // 131 over 128 cycles, where 62.5 and 65.5 over 64 can read 63 and 66.
    // Columns: lower band, each band against the target, band expected
    case_pair("bracket_slow_cold_keeps_lower", 43, 1.0 / 1.002,   1.0 / 0.973,   43);
    case_pair("bracket_fine_nearer_lower",     40, 63.25 / 64.0,  65.65 / 64.0,  40);
    case_pair("bracket_fine_nearer_upper",     40, 61.95 / 64.0,  65.1 / 64.0,   41);
    case_pair("bracket_tie_128_keeps_higher",  40, 62.5 / 64.0,   65.5 / 64.0,   41);

    // Band tracking
    case_track_drift("track_drift_slower", 0.90, 120);
    case_track_drift("track_drift_faster", 1.10, 120);
    case_track_stuck("track_monitor_stuck_high", 2);
    case_track_stuck("track_monitor_stuck_low", 1);
    case_track_top_end();
    case_track_write();
    case_track_window_end();
    case_track_override();

    // Windows and assertions
    case_gapless();
    result("assert_no_lock_with_cal_fail", loop.checks.lock_with_cal_fail == 0,
           $sformatf("%0d cycles", loop.checks.lock_with_cal_fail));
    result("assert_vctrl_in_window", loop.checks.lock_outside_window == 0,
           $sformatf("%0d cycles", loop.checks.lock_outside_window));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

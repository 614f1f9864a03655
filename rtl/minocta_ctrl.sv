// =============================================================================
// minocta_ctrl.sv   Control logic of the Minocta PLL
// =============================================================================

module minocta_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_fb,

    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [5:0]  band,
    output logic [5:0]  icp,
    output logic [1:0]  div_sel,
    output logic        div_rst,
    output logic        preset,
    output logic [1:0]  psel,
    output logic        cp_en,
    output logic        lock,
    output logic        cal_fail,

    input  logic        vc_low,
    input  logic        vc_high,
    output logic        mon_clk
);

    logic        rst_ref_n;
    logic        rst_fb_n;
    logic [11:0] gray;
    logic [11:0] sample;

    logic        restart;
    logic        enable;
    logic        override_enable;
    logic [5:0]  override_band;
    logic [7:0]  gain_target;
    logic        track_enable;
    logic [7:0]  track_steps;
    logic        track_end;
    logic        track_stuck;
    logic        monitor_strobe;
    logic [1:0]  low_sync;
    logic [1:0]  high_sync;

    logic        window_run;
    logic [9:0]  window_last;
    logic        window_done;
    logic        window_middle;
    logic [11:0] window_count;

    // Resets, one synchroniser for each clock
    ctrl_reset_sync reset_ref (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    ctrl_reset_sync reset_fb (
        .clk        (clk_fb),
        .rst_n      (rst_n),
        .rst_sync_n (rst_fb_n)
    );

    // Feedback count
    ctrl_gray_counter #(.WIDTH(12)) counter (
        .clk_fb   (clk_fb),
        .rst_fb_n (rst_fb_n),
        .gray     (gray)
    );

    ctrl_gray_sync #(.WIDTH(12)) crossing (
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_ref_n),
        .gray      (gray),
        .count     (sample)
    );

    ctrl_window window (
        .clk_ref    (clk_ref),
        .rst_ref_n  (rst_ref_n),
        .run        (window_run),
        .last_cycle (window_last),
        .sample     (sample),
        .done       (window_done),
        .middle     (window_middle),
        .count      (window_count)
    );

    // Monitor clock on the falling reference edge, half a reference period
    // from the pump's pulses, so the comparators' kickback settles before the
    // next comparison
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            mon_clk <= 1'b0;
        else
            mon_clk <= monitor_strobe;
    end

    // The comparators decide within a reference cycle of mon_clk; the
    // synchronisers cover a decision that hangs on a small input
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            low_sync  <= '0;
            high_sync <= '0;
        end else begin
            low_sync  <= {low_sync[0], vc_low};
            high_sync <= {high_sync[0], vc_high};
        end
    end

    // Sequencer and registers
    ctrl_sequencer sequencer (
        .clk_ref         (clk_ref),
        .rst_ref_n       (rst_ref_n),
        .restart         (restart),
        .enable          (enable),
        .override_enable (override_enable),
        .override_band   (override_band),
        .gain_target     (gain_target),
        .track_enable    (track_enable),
        .window_done     (window_done),
        .window_middle   (window_middle),
        .window_count    (window_count),
        .vc_low          (low_sync[1]),
        .vc_high         (high_sync[1]),
        .monitor_strobe  (monitor_strobe),
        .track_steps     (track_steps),
        .track_end       (track_end),
        .track_stuck     (track_stuck),
        .window_run      (window_run),
        .window_last     (window_last),
        .band            (band),
        .icp             (icp),
        .div_rst         (div_rst),
        .preset          (preset),
        .psel            (psel),
        .cp_en           (cp_en),
        .lock            (lock),
        .cal_fail        (cal_fail)
    );

    ctrl_registers registers (
        .clk_ref         (clk_ref),
        .rst_ref_n       (rst_ref_n),
        .reg_we          (reg_we),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .band            (band),
        .icp             (icp),
        .track_steps     (track_steps),
        .track_end       (track_end),
        .track_stuck     (track_stuck),
        .restart         (restart),
        .enable          (enable),
        .mode            (div_sel),
        .override_enable (override_enable),
        .override_band   (override_band),
        .gain_target     (gain_target),
        .track_enable    (track_enable)
    );

endmodule

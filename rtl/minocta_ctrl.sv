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
    output logic        cal_fail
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

    logic        window_run;
    logic [9:0]  window_last;
    logic        window_done;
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
        .count      (window_count)
    );

    // Sequencer and registers
    ctrl_sequencer sequencer (
        .clk_ref         (clk_ref),
        .rst_ref_n       (rst_ref_n),
        .restart         (restart),
        .enable          (enable),
        .override_enable (override_enable),
        .override_band   (override_band),
        .gain_target     (gain_target),
        .window_done     (window_done),
        .window_count    (window_count),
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
        .restart         (restart),
        .enable          (enable),
        .mode            (div_sel),
        .override_enable (override_enable),
        .override_band   (override_band),
        .gain_target     (gain_target)
    );

endmodule

// ==============================================================================
// loop_model.sv   Real-number loop around minocta_ctrl
// ==============================================================================
`timescale 1ps/1fs

module loop_model (
  input  logic        clk_ref,
  input  logic        rst_n,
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
  real  vctrl;
  real  current;
  logic tap0;
  logic clk_fb;
  logic mon_clk;
  logic vc_low;
  logic vc_high;

  // Feedback clock as the logic sees it, a net the testbench may force
  wire  clk_fb_logic = clk_fb;

  ring_model ring (
    .band   (band),
    .vctrl  (vctrl),
    .tap0   (tap0)
  );

  divider_model divider (
    .tap0    (tap0),
    .div_sel (div_sel),
    .div_rst (div_rst),
    .clk_fb  (clk_fb)
  );

  pfd_pump_model pump (
    .clk_ref (clk_ref),
    .clk_fb  (clk_fb),
    .icp     (icp),
    .cp_en   (cp_en),
    .current (current)
  );

  filter_model filter (
    .current (current),
    .preset  (preset),
    .psel    (psel),
    .vctrl   (vctrl)
  );

  vctrl_monitor_model monitor (
    .vctrl   (vctrl),
    .mon_clk (mon_clk),
    .low     (vc_low),
    .high    (vc_high)
  );

  minocta_ctrl ctrl (
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .clk_fb    (clk_fb_logic),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .icp       (icp),
    .div_sel   (div_sel),
    .div_rst   (div_rst),
    .preset    (preset),
    .psel      (psel),
    .cp_en     (cp_en),
    .lock      (lock),
    .cal_fail  (cal_fail),
    .vc_low    (vc_low),
    .vc_high   (vc_high),
    .mon_clk   (mon_clk)
  );

  loop_checks checks (
    .clk_ref  (clk_ref),
    .rst_n    (rst_n),
    .vctrl    (vctrl),
    .lock     (lock),
    .cal_fail (cal_fail)
  );

endmodule

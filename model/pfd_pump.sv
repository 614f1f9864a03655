// ==============================================================================
// pfd_pump.sv   Tri-state PFD and charge pump
// ==============================================================================
`timescale 1ps/1fs

module pfd_pump_model (
  input  logic       clk_ref,
  input  logic       clk_fb,
  input  logic [5:0] icp,
  input  logic       cp_en,
  output real        current
);
  import model_params::*;

  real unit_a;
  real offset_s;
  real reset_s;

  logic up = 1'b0;
  logic down = 1'b0;
  logic fb_late = 1'b0;

  initial begin
    unit_a   = value("icp_unit_a");
    offset_s = value("pump_offset_s");
    reset_s  = value("pfd_reset_s");
    current  = 0.0;
  end

  // Static offset as a delay of the feedback edge, so in lock it leads
  always @(clk_fb)
    fb_late <= #(offset_s * 1.0e12) clk_fb;

  always @(posedge clk_ref) up = 1'b1;
  always @(posedge fb_late) down = 1'b1;

  always @(posedge (up & down)) begin
    #(reset_s * 1.0e12);
    up   = 1'b0;
    down = 1'b0;
  end

  // Up draws vctrl down, because a lower vctrl is a faster ring
  always @(up, down, icp, cp_en)
    current = cp_en ? unit_a * icp * ((down ? 1.0 : 0.0) - (up ? 1.0 : 0.0)) : 0.0;

endmodule

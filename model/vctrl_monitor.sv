// ==============================================================================
// vctrl_monitor.sv   Clocked comparators of vctrl against the tracking band
// ==============================================================================
`timescale 1ps/1fs

module vctrl_monitor_model (
  input  real  vctrl,
  input  logic mon_clk,
  output logic low,
  output logic high
);
  import model_params::*;

  // Testbench control: 0 reads vctrl, 1 holds low set, 2 holds high set
  int  stuck = 0;
  real level_low, level_high;

  initial begin
    level_low  = value("track_low_v");
    level_high = value("track_high_v");
    if (!(level_low < level_high))
      $fatal(1, "monitor: tracking levels %f and %f V do not rise", level_low, level_high);
    low  = 1'b0;
    high = 1'b0;
  end

  // Decision 200 ps after the clock edge, held until the next one
  always @(posedge mon_clk) begin
    #200;
    low  = stuck == 1 || (stuck == 0 && vctrl < level_low);
    high = stuck == 2 || (stuck == 0 && vctrl > level_high);
  end

endmodule

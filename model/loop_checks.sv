// ==============================================================================
// loop_checks.sv   Lock and control-window assertions of the loop model
// ==============================================================================
`timescale 1ps/1fs

module loop_checks #(
  parameter real MARGIN_V     = 0.20,
  parameter int  GRACE_CYCLES = 128
) (
  input  logic clk_ref,
  input  logic rst_n,
  input  real  vctrl,
  input  logic lock,
  input  logic cal_fail
);
  import model_params::*;

  real vdd;
  int  lock_with_cal_fail = 0;
  int  lock_outside_window = 0;
  int  outside = 0;

  initial vdd = value("vdd");

  always @(posedge clk_ref) if (rst_n) begin
    assert (!(lock && cal_fail)) else begin
      if (lock_with_cal_fail == 0)
        $display("* assertion at %0.3f us: lock while cal_fail", $realtime * 1.0e-6);
      lock_with_cal_fail++;
    end
    // A disturbance moves vctrl before any window can see it, so lock may
    // stay declared outside the window for two lock windows
    if (lock && (vctrl < MARGIN_V || vctrl > vdd - MARGIN_V))
      outside++;
    else
      outside = 0;
    assert (outside <= GRACE_CYCLES) else begin
      if (lock_outside_window == 0)
        $display("* assertion at %0.3f us: lock with vctrl %0.4f V outside the window",
                 $realtime * 1.0e-6, vctrl);
      lock_outside_window++;
    end
  end

endmodule

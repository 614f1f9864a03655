// ==============================================================================
// divider.sv   Feedback divider by 16, 14 or 12 and retimer
// ==============================================================================
`timescale 1ps/1fs

module divider_model #(
  parameter real RETIME_S = 218.75e-12
) (
  input  logic       tap0,
  input  logic [1:0] div_sel,
  input  logic       div_rst,
  output logic       clk_fb
);
  int   ratio;
  int   position;
  logic divided;

  function automatic int ratio_of(logic [1:0] select);
    case (select)
      2'b01:   return 14;
      2'b10:   return 12;
      default: return 16;
    endcase
  endfunction

  // Ratio taken at the end of every output cycle and held by the reset
  always @(posedge tap0 or posedge div_rst) begin
    if (div_rst) begin
      ratio    <= ratio_of(div_sel);
      position <= 0;
      divided  <= 1'b0;
    end else begin
      if (position == ratio - 1) begin
        position <= 0;
        ratio    <= ratio_of(div_sel);
      end else begin
        position <= position + 1;
      end
      divided <= (position == ratio - 1) || (position + 1 < ratio / 2);
    end
  end

  // Retimer on tap7, seven eighths of a 4.0 GHz period after tap0
  always @(divided)
    clk_fb <= #(RETIME_S * 1.0e12) divided;

  initial begin
    ratio    = 16;
    position = 0;
    divided  = 1'b0;
    clk_fb   = 1'b0;
  end

endmodule

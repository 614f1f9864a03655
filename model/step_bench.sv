// ==============================================================================
// step_bench.sv   Phase step from a given start, logic outputs static
// ==============================================================================
`timescale 1ps/1fs

module step_bench;
  import model_params::*;

  // Every block has read the parameter file well before the start
  localparam real START_PS = 1000.0;

  logic       clk_ref = 1'b0;
  logic       div_rst = 1'b0;
  logic       preset = 1'b0;
  logic       cp_en = 1'b1;
  logic [1:0] psel = 2'd1;
  logic [5:0] band = '0;
  logic [5:0] icp = '0;
  logic [1:0] div_sel = 2'd0;
  real        vctrl;
  real        current;
  logic       tap0;
  logic       clk_fb;

  ring_model #(.PARKED(1'b1)) ring (
    .band  (band),
    .vctrl (vctrl),
    .tap0  (tap0)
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

  // ----------------------------------------------------------------------------
  // Start file
  // ----------------------------------------------------------------------------

  string start_file;

  function automatic int whole(string name, int low, int high);
    real number;
    number = value_in(start_file, name);
    if (number != real'($rtoi(number)) || number < low || number > high)
      $fatal(1, "step bench: %s = %g is not a whole number from %0d to %0d", name, number, low, high);
    return $rtoi(number);
  endfunction

  // ----------------------------------------------------------------------------
  // Edges
  // ----------------------------------------------------------------------------

  always @(posedge clk_fb) $display("fb %0.6f", $realtime);

  real vctrl_v, c1_v, ring_hz, step_s, period_ps, first_fb_ps, first_ref_ps;
  int  edges, divide;

  initial begin
    if (!$value$plusargs("start=%s", start_file))
      $fatal(1, "step bench: no +start=FILE given");
    band    = 6'(whole("band", 0, 63));
    icp     = 6'(whole("icp", 0, 63));
    divide  = whole("divide", 12, 16);
    edges   = whole("edges", 2, 100000);
    vctrl_v = value_in(start_file, "vctrl_v");
    c1_v    = value_in(start_file, "c1_v");
    ring_hz = value_in(start_file, "ring_hz");
    step_s  = value_in(start_file, "step_s");
    case (divide)
      16:      div_sel = 2'd0;
      14:      div_sel = 2'd1;
      12:      div_sel = 2'd2;
      default: $fatal(1, "step bench: divide = %0d is not 16, 14 or 12", divide);
    endcase
    if (!(ring_hz > 0.0))
      $fatal(1, "step bench: ring_hz = %g is not positive", ring_hz);
    period_ps = 1.0e12 / value("fref_hz");

    // Ratio loaded by a reset pulse, then one count before the output edge,
    // because the count after a reset makes a first feedback cycle one
    // ring period short
    #(START_PS / 2) div_rst = 1'b1;
    #1 div_rst = 1'b0;
    #(START_PS - $realtime);
    divider.position = divider.ratio - 1;

    // Filter and ring from the start state, the ring table scaled to ring_hz
    filter.start_from(vctrl_v, c1_v);
    ring.scale = ring_hz / ring.tuning(band, vctrl_v);
    ring.park = 1'b0;
    $display("* band %0d table scaled by %0.6f to %0.6f GHz at %0.5f V", band, ring.scale, ring_hz * 1.0e-9, vctrl_v);
    first_fb_ps = $realtime + 0.5e12 / ring_hz + divider.RETIME_S * 1.0e12;
    first_ref_ps = first_fb_ps + step_s * 1.0e12;
    if (first_ref_ps <= $realtime)
      $fatal(1, "step bench: a step of %g s puts the reference before the start", step_s);

    // Reference edges on a fixed grid from the first
    for (int k = 0; k < edges; k++) begin
      #(first_ref_ps + k * period_ps - $realtime) clk_ref = 1'b1;
      $display("ref %0.6f", $realtime);
      #(period_ps / 2) clk_ref = 1'b0;
    end
    #(period_ps / 2);
    $display("step bench done: %0d reference edges", edges);
    $finish;
  end

endmodule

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

  localparam int CHARGE_POINTS = 32;

  real unit_a;
  real reset_s;
  real lock_s;

  // Net charge of one comparison against the phase error (reference less
  // feedback edge), where the parameter file holds the pump's measured curve
  real errors [0:CHARGE_POINTS-1];
  real charges [0:CHARGE_POINTS-1];
  int  points;

  logic up = 1'b0;
  logic down = 1'b0;
  logic ref_late = 1'b0;
  logic fb_late = 1'b0;
  real  ref_at, fb_at;
  real  correction = 0.0;

  task automatic load_charge();
    int fd, items, status;
    string line, key;
    real error, charge;
    points = 0;
    fd = open();
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      items = $sscanf(line, "%s %f %f", key, error, charge);
      if (items >= 1 && key == "charge") begin
        if (items != 3)
          $fatal(1, "pump: garbled charge line: %s", line);
        if (points >= CHARGE_POINTS)
          $fatal(1, "pump: more than %0d charge points", CHARGE_POINTS);
        if (points > 0 && error <= errors[points - 1])
          $fatal(1, "pump: the charge curve's phase errors do not rise");
        errors[points] = error;
        charges[points] = charge;
        points++;
      end
    end
    $fclose(fd);
    if (points == 1)
      $fatal(1, "pump: the charge curve needs two or more points");
  endtask

  // Curve straight between its points and beyond its ends
  function automatic real curve(real error);
    int k;
    k = 0;
    while (k < points - 2 && error > errors[k + 1]) k++;
    return charges[k] + (error - errors[k]) * (charges[k + 1] - charges[k]) / (errors[k + 1] - errors[k]);
  endfunction

  // Phase error of zero charge, where the curve first rises through zero
  function automatic real zero_error();
    for (int k = 0; k < points - 1; k++)
      if (charges[k] <= 0.0 && charges[k + 1] > 0.0)
        return errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]);
    $fatal(1, "pump: the charge curve does not rise through zero");
    return 0.0;
  endfunction

  // Net charge of a comparison at a phase error
  function automatic real wanted(real error);
    return points > 0 ? curve(error) : unit_a * icp * (error - lock_s);
  endfunction

  initial begin
    unit_a   = value("icp_unit_a");
    reset_s  = value("pfd_reset_s");
    current  = 0.0;
    load_charge();
    // pump_offset_s is the feedback edge's delay for zero charge
    lock_s   = points > 0 ? zero_error() : -value("pump_offset_s");
  end

  // The edge that leads at zero charge is delayed by the error of zero
  // charge, so in lock both branches switch together, as in the pump
  always @(clk_ref) begin
    if (clk_ref) ref_at = $realtime;
    ref_late <= #((lock_s < 0.0 ? -lock_s : 0.0) * 1.0e12) clk_ref;
  end

  always @(clk_fb) begin
    if (clk_fb) fb_at = $realtime;
    fb_late <= #((lock_s > 0.0 ? lock_s : 0.0) * 1.0e12) clk_fb;
  end

  always @(posedge ref_late) up = 1'b1;
  always @(posedge fb_late) down = 1'b1;

  // Both branches stay on for reset_s after the later edge.  What the
  // pump's charge at this error differs from Icp times the delayed edges'
  // gap is made up while both are on.
  always @(posedge (up & down)) begin
    real error;
    error = (ref_at - fb_at) * 1.0e-12;
    correction = cp_en ? (wanted(error) - unit_a * icp * (error - lock_s)) / reset_s : 0.0;
    #(reset_s * 1.0e12);
    up   = 1'b0;
    down = 1'b0;
    correction = 0.0;
  end

  // Up draws vctrl down, because a lower vctrl is a faster ring
  always @(up, down, icp, cp_en, correction)
    current = cp_en ? unit_a * icp * ((down ? 1.0 : 0.0) - (up ? 1.0 : 0.0)) + correction : 0.0;

endmodule

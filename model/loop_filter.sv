// ==============================================================================
// loop_filter.sv   Series R and C1 with C2, and the preset switches
// ==============================================================================
`timescale 1ps/1fs

module filter_model #(
  parameter real STEP_S = 100e-12
) (
  input  real        current,
  input  logic       preset,
  input  logic [1:0] psel,
  output real        vctrl
);
  import model_params::*;

  real vdd;
  real r, c1, c2, tau;
  real level [0:2];
  real tau_vctrl, tau_c1;

  // State: total charge on C1 and C2, and the voltage across R
  real charge;
  real across;
  real flowing;
  real since;
  bit  ready = 1'b0;
  bit  railed = 1'b0;

  // Preset and level over the time since the last event
  logic       holding = 1'b1;
  logic [1:0] held_select = 2'd1;

  function automatic real preset_level(logic [1:0] select);
    return select == 2'd0 ? level[0] : (select == 2'd2 ? level[2] : level[1]);
  endfunction

  function automatic real c1_voltage();
    return (charge - c2 * across) / (c1 + c2);
  endfunction

  // While preset is high, C1 is apart from R, so vctrl and C1 each settle
  // to the level through their own source resistance.
  // Exact for a constant current or a held preset since the last event
  task automatic advance();
    real now, dt, settled, v1, v2, target;
    now = $realtime * 1.0e-12;
    dt = now - since;
    since = now;
    if (holding) begin
      target = preset_level(held_select);
      v1 = c1_voltage();
      v2 = v1 + across;
      v1 = target + (v1 - target) * $exp(-dt / tau_c1);
      v2 = target + (v2 - target) * $exp(-dt / tau_vctrl);
      charge = c1 * v1 + c2 * v2;
      across = v2 - v1;
    end else begin
      settled = flowing * tau / c2;
      charge = charge + flowing * dt;
      across = settled + (across - settled) * $exp(-dt / tau);
    end
    vctrl = (charge + c1 * across) / (c1 + c2);

    // Pump out of compliance at the rails, where updates stop until the current changes
    railed = (vctrl <= 0.0 && flowing < 0.0) || (vctrl >= vdd && flowing > 0.0);
    if (vctrl < 0.0 || vctrl > vdd) begin
      v1 = (charge - c2 * across) / (c1 + c2);
      vctrl = vctrl < 0.0 ? 0.0 : vdd;
      across = vctrl - v1;
      charge = c1 * v1 + c2 * vctrl;
    end
  endtask

  initial begin
    vdd = value("vdd");
    r   = value("filter_r");
    c1  = value("filter_c1");
    c2  = value("filter_c2");
    tau = r * c1 * c2 / (c1 + c2);
    level[0] = value("preset_low_v");
    level[1] = value("preset_mid_v");
    level[2] = value("preset_high_v");
    tau_vctrl = value("preset_r_ohm") * c2;
    tau_c1    = value("preset_c1_r_ohm") * c1;
    // Power-up: vctrl and C1 at 0 V
    since   = 0.0;
    flowing = 0.0;
    charge  = 0.0;
    across  = 0.0;
    vctrl   = 0.0;
    ready   = 1'b1;
  end

  // Start from vctrl and the voltage on C1, for runs that begin in lock
  task automatic start_from(real vctrl_v, real c1_v);
    since  = $realtime * 1.0e-12;
    charge = c1 * c1_v + c2 * vctrl_v;
    across = vctrl_v - c1_v;
    vctrl  = vctrl_v;
    holding = preset;
    held_select = psel;
  endtask

  always @(current, preset, psel) begin
    railed = 1'b0;
    if (ready) advance();
    flowing = preset ? 0.0 : current;
    holding = preset;
    held_select = psel;
  end

  function automatic bit moving();
    real offset;
    if (!holding)
      return !railed && (flowing != 0.0 || across > 1.0e-7 || across < -1.0e-7);
    offset = c1_voltage() - preset_level(held_select);
    return offset * offset + across * across > 1.0e-14;
  endfunction

  // Output refreshed between events for the ring, which reads it at its edges
  initial forever begin
    #(STEP_S * 1.0e12);
    if (ready && moving())
      advance();
  end

endmodule

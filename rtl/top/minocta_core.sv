// =============================================================================
// minocta_core.sv   Black box of the analog core
// =============================================================================

// The ports are those of the SPICE subcircuit core, in its order. The body
// is empty because the core is simulated in SPICE only.
/* verilator lint_off UNUSEDSIGNAL */
/* verilator lint_off UNDRIVEN */
(* blackbox *)
module minocta_core (
    input  logic ref_in,
    input  logic band5,
    input  logic band4,
    input  logic band3,
    input  logic band2,
    input  logic band1,
    input  logic band0,
    input  logic icp5,
    input  logic icp4,
    input  logic icp3,
    input  logic icp2,
    input  logic icp1,
    input  logic icp0,
    input  logic cp_en,
    input  logic preset,
    input  logic psel1,
    input  logic psel0,
    input  logic div_rst,
    input  logic div_sel1,
    input  logic div_sel0,
    input  logic mon_clk,
    output logic ph0,
    output logic ph1,
    output logic ph2,
    output logic ph3,
    output logic ph4,
    output logic ph5,
    output logic ph6,
    output logic ph7,
    output logic vc_low,
    output logic vc_high,
    inout  wire  vctrl,
    output logic ref_out,
    output logic fb_out,
    inout  wire  vdd,
    inout  wire  vss
);
endmodule
/* verilator lint_on UNDRIVEN */
/* verilator lint_on UNUSEDSIGNAL */

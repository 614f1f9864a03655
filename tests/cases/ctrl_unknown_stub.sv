// =============================================================================
// ctrl_unknown_stub.sv   minocta_ctrl with ten unknown output bits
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
    output logic        cal_fail,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        vc_low,
    input  logic        vc_high,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic        mon_clk
);

    // Band unknown, lock floating, three floating bits at address 2 only
    assign band     = 6'bxxxxxx;
    assign icp      = 6'd32;
    assign div_sel  = 2'd0;
    assign div_rst  = 1'b1;
    assign preset   = 1'b1;
    assign psel     = 2'd1;
    assign cp_en    = 1'b0;
    assign lock     = 1'bz;
    assign cal_fail = 1'b0;
    assign mon_clk  = 1'b0;

    always_comb begin
        if (reg_addr == 3'd2)
            reg_rdata = 16'b0000_0000_0000_0zzz;
        else
            reg_rdata = 16'd0;
    end

endmodule

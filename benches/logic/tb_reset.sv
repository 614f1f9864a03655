// =============================================================================
// tb_reset.sv   Unknown outputs of minocta_ctrl after reset
// =============================================================================

`timescale 1ns / 1ps

module tb_reset;

    logic        clk_ref   = 1'b0;
    logic        clk_fb    = 1'b0;
    logic        rst_n     = 1'b0;
    logic        reg_we    = 1'b0;
    logic [2:0]  reg_addr  = 3'd0;
    logic [15:0] reg_wdata = 16'd0;

    wire  [15:0] reg_rdata;
    wire  [5:0]  band;
    wire  [5:0]  icp;
    wire  [1:0]  div_sel;
    wire         div_rst;
    wire         preset;
    wire  [1:0]  psel;
    wire         cp_en;
    wire         lock;
    wire         cal_fail;
    wire         mon_clk;

    // Comparator outputs of the monitor, unknown until its first decision
    logic        vc_low  = 1'bx;
    logic        vc_high = 1'bx;

    // Bits found unknown at any check, direct outputs and each read address
    logic [21:0] direct_unknown   = '0;
    logic [15:0] register_unknown [8];

    // Reference at 250 MHz, feedback unrelated to it
    always #2.0  clk_ref = ~clk_ref;
    always #2.65 clk_fb  = ~clk_fb;

    minocta_ctrl dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .clk_fb    (clk_fb),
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

    function automatic logic [21:0] unknown_direct(input logic [21:0] value);
        logic [21:0] flags;
        for (int index = 0; index < 22; index++)
            flags[index] = value[index] === 1'bx || value[index] === 1'bz;
        return flags;
    endfunction

    function automatic logic [15:0] unknown_register(input logic [15:0] value);
        logic [15:0] flags;
        for (int index = 0; index < 16; index++)
            flags[index] = value[index] === 1'bx || value[index] === 1'bz;
        return flags;
    endfunction

    task automatic check_outputs;
        direct_unknown |= unknown_direct({band, icp, div_sel, div_rst, preset, psel,
                                          cp_en, lock, cal_fail, mon_clk});
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.1;
            register_unknown[address] |= unknown_register(reg_rdata);
        end
        reg_addr = 3'd0;
    endtask

    initial begin
        int unknowns;

        for (int address = 0; address < 8; address++)
            register_unknown[address] = '0;

        // Reset held, then released away from a reference edge
        repeat (4) @(posedge clk_ref);
        #1.0;
        check_outputs();
        rst_n = 1'b1;

        repeat (4) @(posedge clk_ref);
        #1.0;
        check_outputs();

        unknowns = $countones(direct_unknown);
        for (int address = 0; address < 8; address++)
            unknowns += $countones(register_unknown[address]);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule

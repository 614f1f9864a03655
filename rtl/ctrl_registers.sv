// =============================================================================
// ctrl_registers.sv   Register block of minocta_ctrl
// =============================================================================

module ctrl_registers (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    // Write bits 15 to 8 have no field in any register
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] reg_rdata,

    input  logic        lock,
    input  logic        cal_fail,
    input  logic [5:0]  band,
    input  logic [5:0]  icp,
    input  logic [7:0]  track_steps,
    input  logic        track_end,
    input  logic        track_stuck,

    output logic        restart,
    output logic        enable,
    output logic [1:0]  mode,
    output logic        override_enable,
    output logic [5:0]  override_band,
    output logic [7:0]  gain_target,
    output logic        track_enable
);

    localparam logic [2:0] ADDR_CTRL     = 3'd0;
    localparam logic [2:0] ADDR_MODE     = 3'd1;
    localparam logic [2:0] ADDR_BAND_OVR = 3'd2;
    localparam logic [2:0] ADDR_TRIM     = 3'd3;
    localparam logic [2:0] ADDR_STATUS   = 3'd4;
    localparam logic [2:0] ADDR_TRACK    = 3'd5;

    logic restart_bit;

    // Any write to CTRL, MODE, BAND_OVR or TRIM restarts the sequence, a
    // write to TRACK does not
    assign restart = reg_we && (reg_addr == ADDR_CTRL || reg_addr == ADDR_MODE ||
                                reg_addr == ADDR_BAND_OVR || reg_addr == ADDR_TRIM);

    // Writable fields
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            enable          <= 1'b1;
            restart_bit     <= 1'b0;
            mode            <= 2'd0;
            override_enable <= 1'b0;
            override_band   <= 6'd0;
            gain_target     <= 8'd190;
            track_enable    <= 1'b1;
        end else begin
            restart_bit <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable      <= reg_wdata[0];
                        restart_bit <= reg_wdata[1];
                    end
                    ADDR_MODE:     mode <= (reg_wdata[1:0] == 2'd3) ? 2'd0 : reg_wdata[1:0];
                    ADDR_BAND_OVR: begin
                        override_enable <= reg_wdata[6];
                        override_band   <= reg_wdata[5:0];
                    end
                    ADDR_TRIM:     gain_target <= reg_wdata[7:0];
                    ADDR_TRACK:    track_enable <= reg_wdata[8];
                    default:       ;
                endcase
            end
        end
    end

    // Read multiplexer
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:     reg_rdata = {14'd0, restart_bit, enable};
            ADDR_MODE:     reg_rdata = {14'd0, mode};
            ADDR_BAND_OVR: reg_rdata = {9'd0, override_enable, override_band};
            ADDR_TRIM:     reg_rdata = {8'd0, gain_target};
            ADDR_STATUS:   reg_rdata = {lock, cal_fail, band, 2'd0, icp};
            ADDR_TRACK:    reg_rdata = {5'd0, track_stuck, track_end, track_enable, track_steps};
            default:       reg_rdata = 16'd0;
        endcase
    end

endmodule

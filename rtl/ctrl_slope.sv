// =============================================================================
// ctrl_slope.sv   Pump-code operands from the three gain counts
// =============================================================================

module ctrl_slope (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        start,
    input  logic [11:0] count_low,
    input  logic [11:0] count_middle,
    input  logic [11:0] count_high,
    input  logic [7:0]  gain_target,
    output logic        done,
    output logic [26:0] numerator,
    output logic [26:0] denominator
);

    localparam logic [11:0] GAIN_COUNT = 12'd384;
    localparam logic [3:0]  SIGN_BIT   = 4'd12;

    logic               running;
    logic [3:0]         bit_index;
    logic [12:0]        delta;
    logic signed [13:0] curvature;
    logic [12:0]        offset;
    logic [12:0]        target;
    logic [26:0]        curvature_four;
    logic [26:0]        square_term;
    logic [26:0]        curvature_term;
    logic [26:0]        slope_term;
    logic [26:0]        target_term;

    // ------------------------------------------------------------------------
    // Operands
    // ------------------------------------------------------------------------

    // delta = l - h, curvature l - 2m + h and offset m - 384, the offset in
    // two's complement. The counts must be held from start until done.
    assign delta          = 13'(count_low - count_high);
    assign curvature      = $signed(14'(count_low) + 14'(count_high) - {1'b0, count_middle, 1'b0});
    assign offset         = 13'(count_middle) - 13'(GAIN_COUNT);
    assign target         = 13'(gain_target);
    assign curvature_four = {25'(curvature), 2'b00};

    // ------------------------------------------------------------------------
    // Products, one bit a cycle
    // ------------------------------------------------------------------------

    // denominator = delta^2 - 4 curvature offset and numerator = denominator
    // + 24 gain_target delta, both by Horner's rule from bit 12 down over the
    // bits of delta, offset and gain_target. Bit 12 of the offset is its sign
    // and weighs -4096, so its term is added. The sums are kept modulo 2^27,
    // which holds both results exactly.
    assign square_term    = delta[bit_index] ? 27'(delta) : '0;
    assign curvature_term = offset[bit_index] ? curvature_four : '0;
    assign slope_term     = (bit_index == SIGN_BIT) ? square_term + curvature_term
                                                    : square_term - curvature_term;
    assign target_term    = target[bit_index] ? 27'({delta, 4'd0}) + 27'({delta, 3'd0}) : '0;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            running     <= 1'b0;
            bit_index   <= '0;
            numerator   <= '0;
            denominator <= '0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                running     <= 1'b1;
                bit_index   <= SIGN_BIT;
                numerator   <= '0;
                denominator <= '0;
            end else if (running) begin
                denominator <= {denominator[25:0], 1'b0} + slope_term;
                numerator   <= {numerator[25:0], 1'b0} + slope_term + target_term;
                bit_index   <= bit_index - 4'd1;
                if (bit_index == '0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end
            end
        end
    end

endmodule

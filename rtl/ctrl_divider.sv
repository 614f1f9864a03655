// =============================================================================
// ctrl_divider.sv   Restoring divider for the pump code
// =============================================================================

module ctrl_divider (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        start,
    input  logic [13:0] numerator,
    input  logic [12:0] denominator,
    output logic        done,
    output logic [13:0] quotient
);

    logic [3:0]  steps_left;
    logic [12:0] remainder;
    logic [13:0] trial;
    logic [13:0] divisor;

    // One quotient bit a cycle, the dividend shifting out as the quotient shifts in
    //
    // The numerator is taken at start. The denominator is read from the cycle
    // after start until done, so it must be held over that time.
    assign trial   = {remainder, quotient[13]};
    assign divisor = {1'b0, denominator};

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            steps_left <= '0;
            remainder  <= '0;
            quotient   <= '0;
            done       <= 1'b0;
        end else begin
            done <= steps_left == 4'd1;
            if (start) begin
                steps_left <= 4'd14;
                remainder  <= '0;
                quotient   <= numerator;
            end else if (steps_left != 4'd0) begin
                steps_left <= steps_left - 4'd1;
                if (trial >= divisor) begin
                    remainder <= 13'(trial - divisor);
                    quotient  <= {quotient[12:0], 1'b1};
                end else begin
                    remainder <= trial[12:0];
                    quotient  <= {quotient[12:0], 1'b0};
                end
            end
        end
    end

endmodule

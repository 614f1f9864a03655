// =============================================================================
// ctrl_divider.sv   Restoring divider for the pump code
// =============================================================================

module ctrl_divider #(
    parameter int NUMERATOR_WIDTH   = 27,
    parameter int DENOMINATOR_WIDTH = 28
) (
    input  logic                         clk_ref,
    input  logic                         rst_ref_n,
    input  logic                         start,
    input  logic [NUMERATOR_WIDTH-1:0]   numerator,
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,
    output logic                         done,
    output logic [NUMERATOR_WIDTH-1:0]   quotient
);

    localparam int STEP_BITS = $clog2(NUMERATOR_WIDTH + 1);

    logic [STEP_BITS-1:0]         steps_left;
    logic [DENOMINATOR_WIDTH-1:0] remainder;
    logic [DENOMINATOR_WIDTH:0]   trial;
    logic [DENOMINATOR_WIDTH:0]   divisor;

    // One quotient bit a cycle, the dividend shifting out as the quotient shifts in
    //
    // The numerator is taken at start. The denominator is read from the cycle
    // after start until done, so it must be held over that time.
    assign trial   = {remainder, quotient[NUMERATOR_WIDTH-1]};
    assign divisor = {1'b0, denominator};

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            steps_left <= '0;
            remainder  <= '0;
            quotient   <= '0;
            done       <= 1'b0;
        end else begin
            done <= steps_left == STEP_BITS'(1);
            if (start) begin
                steps_left <= STEP_BITS'(NUMERATOR_WIDTH);
                remainder  <= '0;
                quotient   <= numerator;
            end else if (steps_left != '0) begin
                steps_left <= steps_left - STEP_BITS'(1);
                if (trial >= divisor) begin
                    remainder <= DENOMINATOR_WIDTH'(trial - divisor);
                    quotient  <= {quotient[NUMERATOR_WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= trial[DENOMINATOR_WIDTH-1:0];
                    quotient  <= {quotient[NUMERATOR_WIDTH-2:0], 1'b0};
                end
            end
        end
    end

endmodule

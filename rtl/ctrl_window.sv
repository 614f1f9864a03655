// =============================================================================
// ctrl_window.sv   Feedback cycles counted over a reference window
// =============================================================================

module ctrl_window (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        run,
    input  logic [9:0]  last_cycle,
    input  logic [11:0] sample,
    output logic        done,
    output logic        middle,
    output logic [11:0] count
);

    logic        active;
    logic [9:0]  cycle;
    logic [11:0] start_sample;

    // Windows follow one another without a gap while run stays high, so the
    // end sample of one window is the start sample of the next. A window
    // spans last_cycle + 1 reference cycles.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            active       <= 1'b0;
            cycle        <= '0;
            start_sample <= '0;
            done         <= 1'b0;
            middle       <= 1'b0;
            count        <= '0;
        end else begin
            done   <= 1'b0;
            middle <= run && active && cycle == (last_cycle >> 1);
            if (!run) begin
                active <= 1'b0;
                cycle  <= '0;
            end else if (!active) begin
                active       <= 1'b1;
                start_sample <= sample;
            end else if (cycle == last_cycle) begin
                done         <= 1'b1;
                count        <= sample - start_sample;
                start_sample <= sample;
                cycle        <= '0;
            end else begin
                cycle <= cycle + 10'd1;
            end
        end
    end

endmodule

// =============================================================================
// ctrl_gray_sync.sv   Feedback count into the reference domain
// =============================================================================

module ctrl_gray_sync #(
    parameter int WIDTH = 12
) (
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    // Synchroniser flops, the only crossing from clk_fb
    //
    // Both stages sample on the falling edge of clk_ref, because in lock that
    // edge lies half a reference period from every feedback edge.
    logic [WIDTH-1:0] sync_stage1;
    logic [WIDTH-1:0] sync_stage2;

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            sync_stage1 <= '0;
            sync_stage2 <= '0;
        end else begin
            sync_stage1 <= gray;
            sync_stage2 <= sync_stage1;
        end
    end

    // Gray to binary
    always_comb begin
        count = sync_stage2;
        for (int shift = 1; shift < WIDTH; shift++)
            count = count ^ (sync_stage2 >> shift);
    end

endmodule

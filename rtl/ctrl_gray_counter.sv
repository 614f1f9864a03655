// =============================================================================
// ctrl_gray_counter.sv   Free-running Gray counter on the feedback clock
// =============================================================================

module ctrl_gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk_fb,
    input  logic             rst_fb_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + WIDTH'(1);

    // The Gray code is registered so that it never glitches toward the sampling flops
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule

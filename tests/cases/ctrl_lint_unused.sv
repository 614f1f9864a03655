// =============================================================================
// ctrl_lint_unused.sv   Module with an unused input for the lint check
// =============================================================================

module ctrl_lint_unused (
    input  logic       clk_ref,
    input  logic [3:0] spare,
    output logic       lock
);

    always_ff @(posedge clk_ref)
        lock <= spare[0];

endmodule

// =============================================================================
// clock_domains.sv   Flip-flops on two clocks for the clock load count
// =============================================================================

// Three flip-flops on the rising edge of clk_a, two on the falling edge of
// clk_b (through an inverter)
module clock_domains (
    input  logic       clk_a,
    input  logic       clk_b,
    input  logic       rst_n,
    input  logic       d,
    output logic [2:0] qa,
    output logic [1:0] qb
);

    always_ff @(posedge clk_a or negedge rst_n) begin
        if (!rst_n) qa <= '0;
        else        qa <= {qa[1:0], d};
    end

    always_ff @(negedge clk_b or negedge rst_n) begin
        if (!rst_n) qb <= '0;
        else        qb <= {qb[0], d};
    end

endmodule

// One flip-flop clocked by another's output, which no clock port drives
module ripple_clock (
    input  logic clk_a,
    input  logic clk_b,
    input  logic rst_n,
    output logic q
);

    logic half;

    always_ff @(posedge clk_a or negedge rst_n) begin
        if (!rst_n) half <= 1'b0;
        else        half <= ~half;
    end

    always_ff @(posedge half or negedge rst_n) begin
        if (!rst_n) q <= 1'b0;
        else        q <= clk_b;
    end

endmodule

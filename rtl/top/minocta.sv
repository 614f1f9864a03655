// =============================================================================
// minocta.sv   Minocta IP: control logic and analog core
// =============================================================================

module minocta (
    input  logic        ref_in,
    input  logic        rst_n,

    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [7:0]  ph,
    output logic        lock,
    output logic        cal_fail,

    inout  wire         vctrl,
    inout  wire         vdd,
    inout  wire         vss
);

    logic       clk_ref;
    logic       clk_fb;
    logic [5:0] band;
    logic [5:0] icp;
    logic [1:0] div_sel;
    logic       div_rst;
    logic       preset;
    logic [1:0] psel;
    logic       cp_en;
    logic       mon_clk;
    logic       vc_low;
    logic       vc_high;

    // Control logic, clocked by the core's buffered reference and feedback
    minocta_ctrl ctrl (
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

    // Analog core
    minocta_core core (
        .ref_in   (ref_in),
        .band5    (band[5]),
        .band4    (band[4]),
        .band3    (band[3]),
        .band2    (band[2]),
        .band1    (band[1]),
        .band0    (band[0]),
        .icp5     (icp[5]),
        .icp4     (icp[4]),
        .icp3     (icp[3]),
        .icp2     (icp[2]),
        .icp1     (icp[1]),
        .icp0     (icp[0]),
        .cp_en    (cp_en),
        .preset   (preset),
        .psel1    (psel[1]),
        .psel0    (psel[0]),
        .div_rst  (div_rst),
        .div_sel1 (div_sel[1]),
        .div_sel0 (div_sel[0]),
        .mon_clk  (mon_clk),
        .ph0      (ph[0]),
        .ph1      (ph[1]),
        .ph2      (ph[2]),
        .ph3      (ph[3]),
        .ph4      (ph[4]),
        .ph5      (ph[5]),
        .ph6      (ph[6]),
        .ph7      (ph[7]),
        .vc_low   (vc_low),
        .vc_high  (vc_high),
        .vctrl    (vctrl),
        .ref_out  (clk_ref),
        .fb_out   (clk_fb),
        .vdd      (vdd),
        .vss      (vss)
    );

endmodule

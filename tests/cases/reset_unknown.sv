// =============================================================================
// reset_unknown.sv -- controller stand-in with 13 unknown output bits
// =============================================================================

module jm_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic [7:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       en,
    output logic       preset,
    output logic [1:0] plevel,
    output logic       pump_en,
    output logic       pfd_rst,
    output logic       div_start,
    output logic [4:0] n,
    output logic [1:0] sel1,
    output logic [1:0] sel2,
    output logic [4:0] k1,
    output logic [4:0] k2,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic       lock,
    output logic       cal_done,
    output logic       cal_fail
);

    // Register without reset: rdata stays unknown (8 bits)
    logic [7:0] held;
    always_ff @(posedge clk_ref)
        if (we)
            held <= wdata;
    assign rdata = held;

    // band left floating (4 bits) and lock unknown (1 bit)
    assign lock = 1'bx;

    assign {en, preset, plevel, pump_en, pfd_rst, div_start} = '0;
    assign {n, sel1, sel2, k1, k2, icp} = '0;
    assign {cal_done, cal_fail} = '0;

endmodule

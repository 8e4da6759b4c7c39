// =============================================================================
// latch.sv -- an incomplete combinational assignment that infers a latch
// =============================================================================

module latch_case (
    input  logic       enable,
    input  logic [1:0] data,
    output logic [1:0] held
);

    always_comb begin
        if (enable)
            held = data;
    end

endmodule

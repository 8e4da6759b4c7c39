// =============================================================================
// jm_plan.sv -- divider selects, offsets and pump code per channel
// =============================================================================

module jm_plan (
    input  logic [4:0] n,
    output logic [1:0] sel1,
    output logic [1:0] sel2,
    output logic [4:0] k1,
    output logic [4:0] k2,
    output logic [4:0] icp
);

    // Taps p_j = (j*N) mod 3 and offsets k_j = floor(j*N/3)
    always_comb begin
        case (n)
            5'd16:   {sel1, sel2, k1, k2} = {2'd1, 2'd2, 5'd5, 5'd10};
            5'd17:   {sel1, sel2, k1, k2} = {2'd2, 2'd1, 5'd5, 5'd11};
            5'd18:   {sel1, sel2, k1, k2} = {2'd0, 2'd0, 5'd6, 5'd12};
            5'd19:   {sel1, sel2, k1, k2} = {2'd1, 2'd2, 5'd6, 5'd12};
            5'd20:   {sel1, sel2, k1, k2} = {2'd2, 2'd1, 5'd6, 5'd13};
            5'd21:   {sel1, sel2, k1, k2} = {2'd0, 2'd0, 5'd7, 5'd14};
            5'd22:   {sel1, sel2, k1, k2} = {2'd1, 2'd2, 5'd7, 5'd14};
            5'd23:   {sel1, sel2, k1, k2} = {2'd2, 2'd1, 5'd7, 5'd15};
            5'd24:   {sel1, sel2, k1, k2} = {2'd0, 2'd0, 5'd8, 5'd16};
            default: {sel1, sel2, k1, k2} = {2'd0, 2'd0, 5'd8, 5'd16};
        endcase
    end

    // Pump code per channel.  The measured relative gain is nearly flat in
    // f_out, so every channel takes 13 (32.5 uA); the table stays so that a
    // corner or a later ring can shape it.
    always_comb begin
        case (n)
            5'd16:   icp = 5'd13;
            5'd17:   icp = 5'd13;
            5'd18:   icp = 5'd13;
            5'd19:   icp = 5'd13;
            5'd20:   icp = 5'd13;
            5'd21:   icp = 5'd13;
            5'd22:   icp = 5'd13;
            5'd23:   icp = 5'd13;
            5'd24:   icp = 5'd13;
            default: icp = 5'd13;
        endcase
    end

endmodule

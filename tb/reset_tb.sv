// =============================================================================
// reset_tb.sv -- unknown output bits of jm_ctrl after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       fb      = 1'b0;
    logic [7:0] addr    = 8'h00;
    logic [7:0] wdata   = 8'h00;
    logic       we      = 1'b0;

    logic [7:0] rdata;
    logic       en, preset, pump_en, pfd_rst, div_start;
    logic [1:0] plevel, sel1, sel2;
    logic [4:0] n, k1, k2, icp;
    logic [3:0] band;
    logic       lock, cal_done, cal_fail;

    jm_ctrl dut (.*);

    always #5 clk_ref = ~clk_ref;

    // Feedback near 100 MHz, off the reference edges
    always #4.9 fb = ~fb;

    function automatic int unknown_bits();
        logic [45:0] outputs;
        int          count;
        outputs = {rdata, en, preset, plevel, pump_en, pfd_rst, div_start, n,
                   sel1, sel2, k1, k2, band, icp, lock, cal_done, cal_fail};
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    // Worst count over every register address, in reset and after it
    int worst = 0;
    int found;

    task automatic sweep();
        for (int a = 0; a < 256; a++) begin
            addr = a[7:0];
            #0.1;
            found = unknown_bits();
            if (found > worst)
                worst = found;
        end
        addr = 8'h00;
    endtask

    initial begin
        repeat (3) @(negedge clk_ref);
        sweep();
        rst_n = 1'b1;
        @(negedge clk_ref);
        sweep();
        repeat (10) @(negedge clk_ref);
        sweep();
        $display("reset_unknown_bits = %0d", worst);
        $finish;
    end

endmodule

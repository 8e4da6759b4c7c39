// =============================================================================
// divider.v -- behavioural counters, enable generator and merge gates
// =============================================================================
`timescale 1ps/1ps

module divider_model #(parameter LATENCY = 4) (
    input  tap0, tap1, tap2, start,
    input  n4, n3, n2, n1, n0,
    input  s11, s10, s21, s20,
    input  k14, k13, k12, k11, k10,
    input  k24, k23, k22, k21, k20,
    output reg gate0, gate1, gate2
);
    wire [4:0] n  = {n4, n3, n2, n1, n0};
    wire [4:0] k1 = {k14, k13, k12, k11, k10};
    wire [4:0] k2 = {k24, k23, k22, k21, k20};
    wire [1:0] sel1 = {s11, s10};
    wire [1:0] sel2 = {s21, s20};

    reg started;
    integer count0, count1, count2;

    initial begin
        started = 0;
        gate0 = 0; gate1 = 0; gate2 = 0;
        count0 = 0; count1 = 0; count2 = 0;
    end

    // sync of start on tap 0, edge index 0
    always @(posedge tap0 or negedge start)
        if (!start) started <= 0;
        else        started <= 1;

    // Each negative edge of a tap announces the index of that tap's next
    // rising edge.  Tap 2 falls once between tap-0 edge 0 and its own edge 0.
    always @(negedge tap0 or negedge started)
        if (!started) count0 <= 0; else count0 <= count0 + 1;
    always @(negedge tap1 or negedge started)
        if (!started) count1 <= 0; else count1 <= count1 + 1;
    always @(negedge tap2 or negedge started)
        if (!started) count2 <= -1; else count2 <= count2 + 1;

    function automatic fire(input integer index, input integer offset);
        fire = (index >= LATENCY + offset) && ((index - LATENCY - offset) % n == 0);
    endfunction

    // gates of the counters on each tap, opened half a cycle ahead
    always @(negedge tap0 or negedge started)
        if (!started) begin
            gate0 <= 0; gate1 <= 0; gate2 <= 0;
        end else begin
            gate0 <= fire(count0 + 1, 0);
            if (sel1 == 2'd0) gate1 <= fire(count0 + 1, k1);
            if (sel2 == 2'd0) gate2 <= fire(count0 + 1, k2);
        end
    always @(negedge tap1)
        if (started) begin
            if (sel1 == 2'd1) gate1 <= fire(count1 + 1, k1);
            if (sel2 == 2'd1) gate2 <= fire(count1 + 1, k2);
        end
    always @(negedge tap2)
        if (started) begin
            if (sel1 == 2'd2) gate1 <= fire(count2 + 1, k1);
            if (sel2 == 2'd2) gate2 <= fire(count2 + 1, k2);
        end
endmodule

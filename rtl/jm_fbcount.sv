// =============================================================================
// jm_fbcount.sv -- feedback edge counter with handshake and timeout
// =============================================================================

module jm_fbcount #(
    parameter int WIDTH   = 9,
    parameter int TIMEOUT = 24
) (
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    input  logic             rst_n,
    input  logic             fb,
    input  logic             start,
    input  logic [7:0]       window,
    input  logic             cancel,
    output logic             ready,
    output logic             done,
    output logic             missing,
    output logic [WIDTH-1:0] result
);

    typedef enum logic [1:0] {IDLE, OPEN, DRAIN, CLEAR} state_t;

    state_t           state;
    logic [7:0]       timer;
    logic             gate_request;
    logic             gate;
    logic             seen;
    logic             fb_clear;
    logic             fb_rst_n;
    logic             ack_meta;
    logic             ack_sync;

    logic             gate_meta;
    logic             gate_sync;
    logic             gate_last;
    logic [WIDTH-1:0] count;

    // -------------------------------------------------------------------------
    // Feedback domain
    // -------------------------------------------------------------------------
    // The fb flops are reset by rst_n or by a clear after a timeout, and both
    // are released only while the gate is low, so every flop already holds 0.
    assign fb_rst_n = rst_n & ~fb_clear;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            count     <= '0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
            if (gate_sync) begin
                if (!gate_last)
                    count <= {{(WIDTH - 1){1'b0}}, 1'b1};
                else if (count != {WIDTH{1'b1}})
                    count <= count + 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------
    // The gate changes on the falling reference edge.  In lock the fb edges
    // sit near the rising edges, so the window is sampled half a period away
    // from its transitions and a locked count is exact.
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            gate <= 1'b0;
        else
            gate <= gate_request;
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= gate_last;
            ack_sync <= ack_meta;
        end
    end

    // Window, drain and timeout
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state        <= IDLE;
            timer        <= '0;
            gate_request <= 1'b0;
            seen         <= 1'b0;
            fb_clear     <= 1'b0;
            done         <= 1'b0;
            missing      <= 1'b0;
            result       <= '0;
        end else begin
            done <= 1'b0;
            if (cancel && state != IDLE && state != CLEAR) begin
                state        <= CLEAR;
                timer        <= '0;
                gate_request <= 1'b0;
                fb_clear     <= 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        if (start && !cancel) begin
                            state        <= OPEN;
                            timer        <= '0;
                            seen         <= 1'b0;
                            gate_request <= 1'b1;
                        end
                    end

                    OPEN: begin
                        if (ack_sync)
                            seen <= 1'b1;
                        if (timer == window - 8'd1) begin
                            state        <= DRAIN;
                            timer        <= '0;
                            gate_request <= 1'b0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    // A missing answer reads as 0 and clears the fb domain,
                    // so that a half-finished window is never read later.
                    DRAIN: begin
                        if (ack_sync)
                            seen <= 1'b1;
                        if (seen && !ack_sync) begin
                            state   <= IDLE;
                            done    <= 1'b1;
                            missing <= 1'b0;
                            result  <= count;
                        end else if (timer == TIMEOUT[7:0]) begin
                            state    <= CLEAR;
                            timer    <= '0;
                            fb_clear <= 1'b1;
                            done     <= 1'b1;
                            missing  <= 1'b1;
                            result   <= '0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    CLEAR: begin
                        if (timer == 8'd3) begin
                            state    <= IDLE;
                            fb_clear <= 1'b0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign ready = (state == IDLE);

endmodule

// =============================================================================
// jm_ctrl.sv -- jujumerge sequencer, band search, lock detect, registers
// =============================================================================

// LEVEL_SLOWER is the plevel at the edge of W where the ring runs slower:
// LEVEL_LOW for a ring that rises with vctrl, LEVEL_HIGH for one that falls.
module jm_ctrl #(
    parameter logic [1:0] LEVEL_SLOWER = 2'b01
) (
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

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam logic [4:0] N_MIN          = 5'd16;
    localparam logic [4:0] N_MAX          = 5'd24;
    localparam logic [4:0] N_RESET        = 5'd24;

    localparam logic [7:0] STARTUP_CYCLES = 8'd48;
    localparam logic [7:0] SETTLE_CYCLES  = 8'd16;
    localparam logic [7:0] MOVE_CYCLES    = 8'd8;
    localparam logic [7:0] EDGE_CYCLES    = 8'd32;
    localparam logic [7:0] PRESET_CYCLES  = 8'd20;
    localparam logic [7:0] SEARCH_WINDOW  = 8'd64;
    localparam logic [7:0] RELOCK_WINDOW  = 8'd32;
    localparam logic [7:0] LOCK_WINDOW    = 8'd128;
    localparam logic [8:0] LOCK_TOLERANCE = 9'd2;

    // A relock skips its counts when the stored count of the present band,
    // scaled to the new N, lies within INSIDE_MARGIN of the search window,
    // and stops on the first 32-cycle count within half of it.
    localparam logic [7:0] INSIDE_MARGIN  = 8'd3;

    localparam logic [1:0] LEVEL_MID      = 2'b00;
    localparam logic [1:0] LEVEL_LOW      = 2'b01;
    localparam logic [1:0] LEVEL_HIGH     = 2'b10;
    localparam logic [1:0] LEVEL_FASTER   = (LEVEL_SLOWER == LEVEL_LOW) ? LEVEL_HIGH : LEVEL_LOW;

    localparam logic [7:0] ADDR_N         = 8'h00;
    localparam logic [7:0] ADDR_CONTROL   = 8'h01;
    localparam logic [7:0] ADDR_STATUS    = 8'h02;
    localparam logic [7:0] ADDR_BAND      = 8'h03;
    localparam logic [7:0] ADDR_COUNT     = 8'h04;
    localparam logic [7:0] ADDR_ICP       = 8'h05;
    localparam logic [7:0] ADDR_STATE     = 8'h06;

    typedef enum logic [3:0] {
        S_IDLE, S_START, S_HOLD, S_SEARCH, S_SETTLE, S_MEASURE,
        S_RESTART, S_FAIL
    } state_t;

    typedef enum logic [2:0] {
        M_SEARCH, M_FINAL, M_EDGE, M_RELOCK, M_LOCK, M_PRESET
    } mode_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] reset_chain;
    logic       rst_ref_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            reset_chain <= 2'b00;
        else
            reset_chain <= {reset_chain[0], 1'b1};
    end

    assign rst_ref_n = reset_chain[1];

    // -------------------------------------------------------------------------
    // Register writes
    // -------------------------------------------------------------------------
    logic [4:0] n_target;
    logic       auto_relock;
    logic       write_error;
    logic       n_valid;
    logic       n_accept;
    logic       search_request;
    logic       restart_request;

    assign n_valid         = (wdata >= {3'b000, N_MIN}) && (wdata <= {3'b000, N_MAX});
    assign n_accept        = we && addr == ADDR_N && n_valid;
    assign search_request  = we && addr == ADDR_CONTROL && wdata[1];
    assign restart_request = n_accept || search_request;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            n_target    <= N_RESET;
            auto_relock <= 1'b0;
            write_error <= 1'b0;
        end else if (we) begin
            case (addr)
                ADDR_N: begin
                    if (n_valid)
                        n_target <= wdata[4:0];
                    else
                        write_error <= 1'b1;
                end
                ADDR_CONTROL: auto_relock <= wdata[0];
                ADDR_STATUS:  if (wdata[3]) write_error <= 1'b0;
                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Feedback counter
    // -------------------------------------------------------------------------
    logic       measure_start;
    logic [7:0] measure_window;
    logic       measure_ready;
    logic       measure_done;
    logic       measure_missing;
    logic [8:0] measure_result;

    jm_fbcount #(.WIDTH(9), .TIMEOUT(24)) counter (
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_ref_n),
        .rst_n     (rst_n),
        .fb        (fb),
        .start     (measure_start),
        .window    (measure_window),
        .cancel    (restart_request),
        .ready     (measure_ready),
        .done      (measure_done),
        .missing   (measure_missing),
        .result    (measure_result)
    );

    // -------------------------------------------------------------------------
    // Count evaluation
    // -------------------------------------------------------------------------
    function automatic logic [8:0] distance(input logic [8:0] count,
                                            input logic [7:0] target);
        if (count > {1'b0, target})
            distance = count - {1'b0, target};
        else
            distance = {1'b0, target} - count;
    endfunction

    state_t     state;
    mode_t      mode;
    logic [7:0] timer;
    logic [7:0] settle_cycles;
    logic [1:0] bit_index;
    logic [3:0] decided;
    logic [3:0] last_band;
    logic [8:0] last_count;
    logic [1:0] moves;
    logic       slower;
    logic       calibrated;
    logic       good_window;
    logic [8:0] last_result;
    logic [4:0] n_div;
    logic [14:0] band_rate;
    logic [9:0]  rate_held;
    logic        rate_load;

    logic [7:0] target;
    logic       too_fast;
    logic       nearer_now;
    logic [3:0] nearer_band;
    logic [8:0] nearer_count;
    logic [3:0] trial;
    logic [3:0] kept;
    logic [3:0] neighbour;
    logic       crossed;
    logic       at_end;
    logic       edge_miss;
    logic       in_tolerance;
    logic [9:0]  rate_count;
    logic [14:0] count_rate;
    logic [14:0] window_rate;
    logic [14:0] rate_offset;
    logic [7:0]  margin_rate;
    logic        target_inside;
    logic        count_inside;

    assign target       = (mode == M_RELOCK) ? RELOCK_WINDOW :
                          (mode == M_LOCK)   ? LOCK_WINDOW   : SEARCH_WINDOW;
    assign too_fast     = measure_result > {1'b0, target};
    // A tie goes to the band on the target's side, so that two dead counts
    // end on the faster band and reach the range-end check.
    assign nearer_now   = (distance(measure_result, target) < distance(last_count, target)) ||
                          ((distance(measure_result, target) == distance(last_count, target)) &&
                           ((band < last_band) == (measure_result < {1'b0, target})));
    assign nearer_band  = nearer_now ? band : last_band;
    assign nearer_count = nearer_now ? measure_result : last_count;

    // Binary search: a fast ring keeps the trial bit (band 0 is the fastest)
    assign trial     = decided | (4'b0001 << bit_index);
    assign kept      = too_fast ? trial : decided;
    assign neighbour = too_fast ? ((trial == 4'd15) ? 4'd14 : trial + 4'd1)
                                : trial - 4'd1;

    // Relock steps toward the target until a count lands on its other side
    assign crossed   = (moves != 2'd0) && (too_fast != slower);
    assign at_end    = too_fast ? (band == 4'd15) : (band == 4'd0);

    // A 64-cycle count reads a ring up to one count short as the window
    // itself, so the edge of W must beat the target by a whole count.
    assign edge_miss = measure_missing ||
                       ((plevel == LEVEL_FASTER) ? (measure_result <= {1'b0, SEARCH_WINDOW})
                                               : (measure_result >= {1'b0, SEARCH_WINDOW}));

    assign in_tolerance = !measure_missing &&
                          distance(measure_result, LOCK_WINDOW) < LOCK_TOLERANCE;

    // Present band at VDD/2 as a 64-cycle count times the N it was taken at,
    // which is in proportion to its ring frequency whatever N is applied
    assign rate_count    = (mode == M_FINAL) ? {1'b0, nearer_count} :
                           crossed           ? {nearer_count, 1'b0} : {measure_result, 1'b0};
    // The product is taken a cycle after the count is chosen, since the
    // choice and the multiply together miss 10 ns at the slow corner.
    // band_rate is read only at the next write of N.
    assign count_rate    = {5'd0, rate_held} * {10'd0, n_div};
    assign window_rate   = {4'd0, n_target, 6'd0};
    assign margin_rate   = INSIDE_MARGIN * {3'd0, n_target};
    assign rate_offset   = (band_rate > window_rate) ? band_rate - window_rate
                                                     : window_rate - band_rate;
    assign target_inside = rate_offset <= {7'd0, margin_rate};
    assign count_inside  = distance(measure_result, RELOCK_WINDOW) <= {2'b00, INSIDE_MARGIN[7:1]};

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state          <= S_IDLE;
            mode           <= M_SEARCH;
            timer          <= '0;
            settle_cycles  <= SETTLE_CYCLES;
            bit_index      <= 2'd3;
            decided        <= 4'd0;
            last_band      <= 4'd0;
            last_count     <= '0;
            moves          <= 2'd0;
            slower         <= 1'b0;
            calibrated     <= 1'b0;
            good_window    <= 1'b0;
            last_result    <= '0;
            n_div          <= N_RESET;
            band_rate      <= '0;
            rate_held      <= '0;
            rate_load      <= 1'b0;
            measure_start  <= 1'b0;
            measure_window <= SEARCH_WINDOW;
            en             <= 1'b0;
            preset         <= 1'b1;
            plevel         <= LEVEL_MID;
            pump_en        <= 1'b0;
            pfd_rst        <= 1'b1;
            div_start      <= 1'b0;
            band           <= 4'd8;
            lock           <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            measure_start <= 1'b0;
            rate_load     <= 1'b0;
            if (rate_load)
                band_rate <= count_rate;
            if (measure_done)
                last_result <= measure_result;

            // A write of N or a search stops the loop at once
            if (restart_request) begin
                if (n_accept && calibrated)
                    state <= S_HOLD;
                else
                    state <= S_START;
                timer     <= '0;
                en        <= 1'b1;
                preset    <= 1'b1;
                plevel    <= LEVEL_MID;
                pump_en   <= 1'b0;
                pfd_rst   <= 1'b1;
                div_start <= 1'b0;
                lock      <= 1'b0;
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
            end else begin
                case (state)
                    S_IDLE: ;

                    // Start-up: bias and ring on, dividers released at N
                    S_START: begin
                        timer <= timer + 8'd1;
                        if (timer == 8'd0)
                            div_start <= 1'b0;
                        if (timer == 8'd1)
                            n_div <= n_target;
                        if (timer == 8'd3)
                            div_start <= 1'b1;
                        if (timer == STARTUP_CYCLES - 8'd1)
                            state <= S_SEARCH;
                    end

                    // Relock: counters held only while the codes change
                    S_HOLD: begin
                        timer <= timer + 8'd1;
                        if (timer == 8'd1)
                            n_div <= n_target;
                        if (timer == 8'd3) begin
                            div_start     <= 1'b1;
                            if (target_inside)
                                mode <= M_PRESET;
                            else
                                mode <= M_RELOCK;
                            moves         <= 2'd0;
                            settle_cycles <= PRESET_CYCLES;
                            timer         <= '0;
                            state         <= S_SETTLE;
                        end
                    end

                    S_SEARCH: begin
                        calibrated    <= 1'b0;
                        preset        <= 1'b1;
                        plevel        <= LEVEL_MID;
                        band          <= 4'd8;
                        decided       <= 4'd0;
                        bit_index     <= 2'd3;
                        mode          <= M_SEARCH;
                        settle_cycles <= SETTLE_CYCLES;
                        timer         <= '0;
                        state         <= S_SETTLE;
                    end

                    S_SETTLE: begin
                        if (timer < settle_cycles)
                            timer <= timer + 8'd1;
                        else if (mode == M_PRESET) begin
                            timer <= '0;
                            state <= S_RESTART;
                        end else if (measure_ready) begin
                            measure_start  <= 1'b1;
                            measure_window <= target;
                            state          <= S_MEASURE;
                        end
                    end

                    S_MEASURE: begin
                        if (measure_done) begin
                            timer         <= '0;
                            settle_cycles <= SETTLE_CYCLES;
                            state         <= S_SETTLE;
                            case (mode)
                                M_SEARCH: begin
                                    decided    <= kept;
                                    last_band  <= band;
                                    last_count <= measure_result;
                                    if (bit_index != 2'd0) begin
                                        bit_index <= bit_index - 2'd1;
                                        band      <= kept | (4'b0001 << (bit_index - 2'd1));
                                    end else begin
                                        band <= neighbour;
                                        mode <= M_FINAL;
                                    end
                                end

                                // Nearer of the last trial and its neighbour
                                M_FINAL: begin
                                    band      <= nearer_band;
                                    rate_held <= rate_count;
                                    rate_load <= 1'b1;
                                    if (nearer_band == 4'd0 || nearer_band == 4'd15) begin
                                        mode          <= M_EDGE;
                                        plevel        <= (nearer_count > {1'b0, SEARCH_WINDOW})
                                                         ? LEVEL_SLOWER : LEVEL_FASTER;
                                        last_count    <= nearer_count;
                                        settle_cycles <= EDGE_CYCLES;
                                    end else begin
                                        state <= S_RESTART;
                                    end
                                end

                                // Range end: the edge of W toward the target
                                M_EDGE: begin
                                    if (edge_miss) begin
                                        cal_fail <= 1'b1;
                                        plevel   <= LEVEL_MID;
                                        state    <= S_FAIL;
                                    end else if (distance(last_count, SEARCH_WINDOW) <=
                                                 distance(measure_result, SEARCH_WINDOW)) begin
                                        // The target lies nearer VDD/2 than the edge of W,
                                        // so the loop starts from VDD/2 to avoid pulling
                                        // in over cycle slips.
                                        plevel        <= LEVEL_MID;
                                        mode          <= M_PRESET;
                                        settle_cycles <= EDGE_CYCLES;
                                    end else begin
                                        state <= S_RESTART;
                                    end
                                end

                                M_RELOCK: begin
                                    if (!measure_missing && count_inside) begin
                                        rate_held <= rate_count;
                                        rate_load <= 1'b1;
                                        state     <= S_RESTART;
                                    end else if (crossed) begin
                                        band      <= nearer_band;
                                        rate_held <= rate_count;
                                        rate_load <= 1'b1;
                                        state     <= S_RESTART;
                                    end else if (at_end && !measure_missing) begin
                                        // No band lies beyond, so only the range-end
                                        // count of the search can tell, and it is
                                        // taken without searching again.
                                        rate_held     <= rate_count;
                                        rate_load     <= 1'b1;
                                        mode          <= M_EDGE;
                                        plevel        <= too_fast ? LEVEL_SLOWER : LEVEL_FASTER;
                                        last_count    <= rate_count[8:0];
                                        settle_cycles <= EDGE_CYCLES;
                                    end else if (moves == 2'd2 || at_end) begin
                                        state <= S_SEARCH;
                                    end else begin
                                        // The ring follows a band at once and the preset
                                        // holds vctrl, so a relock move waits only for the
                                        // fb counter's synchroniser.
                                        last_band     <= band;
                                        last_count    <= measure_result;
                                        slower        <= too_fast;
                                        band          <= too_fast ? band + 4'd1 : band - 4'd1;
                                        moves         <= moves + 2'd1;
                                        settle_cycles <= MOVE_CYCLES;
                                    end
                                end

                                M_LOCK: begin
                                    settle_cycles <= '0;
                                    if (lock) begin
                                        if (!in_tolerance) begin
                                            lock        <= 1'b0;
                                            good_window <= 1'b0;
                                            if (auto_relock) begin
                                                pump_en   <= 1'b0;
                                                pfd_rst   <= 1'b1;
                                                preset    <= 1'b1;
                                                cal_done  <= 1'b0;
                                                state     <= S_START;
                                            end
                                        end
                                    end else if (!measure_missing &&
                                                 measure_result == {1'b0, LOCK_WINDOW}) begin
                                        lock        <= good_window;
                                        good_window <= 1'b1;
                                    end else begin
                                        good_window <= 1'b0;
                                    end
                                end

                                default: state <= S_FAIL;
                            endcase
                        end
                    end

                    // The pump is enabled a cycle before the pfd is released,
                    // so that its enable transient passes while no current
                    // flows.  The pfd is armed on the restart edge, ahead of
                    // the first feedback edge, so that this edge is compared
                    // with the next reference edge and not the one after.
                    S_RESTART: begin
                        timer <= timer + 8'd1;
                        if (timer == 8'd0)
                            div_start <= 1'b0;
                        if (timer == 8'd1) begin
                            preset  <= 1'b0;
                            pump_en <= 1'b1;
                        end
                        if (timer == 8'd2) begin
                            div_start     <= 1'b1;
                            pfd_rst       <= 1'b0;
                            cal_done      <= 1'b1;
                            calibrated    <= 1'b1;
                            good_window   <= 1'b0;
                            mode          <= M_LOCK;
                            settle_cycles <= '0;
                            timer         <= '0;
                            state         <= S_SETTLE;
                        end
                    end

                    S_FAIL: ;

                    default: state <= S_IDLE;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Divider and pump codes
    // -------------------------------------------------------------------------
    assign n = n_div;

    jm_plan plan (
        .n    (n_div),
        .sel1 (sel1),
        .sel2 (sel2),
        .k1   (k1),
        .k2   (k2),
        .icp  (icp)
    );

    // -------------------------------------------------------------------------
    // Register reads
    // -------------------------------------------------------------------------
    logic [7:0] count_read;

    assign count_read = last_result[8] ? 8'hff : last_result[7:0];

    always_comb begin
        case (addr)
            ADDR_N:       rdata = {3'b000, n_target};
            ADDR_CONTROL: rdata = {7'b0000000, auto_relock};
            ADDR_STATUS:  rdata = {4'b0000, write_error, cal_fail, cal_done, lock};
            ADDR_BAND:    rdata = {2'b00, plevel, band};
            ADDR_COUNT:   rdata = count_read;
            ADDR_ICP:     rdata = {3'b000, icp};
            ADDR_STATE:   rdata = {1'b0, mode, state};
            default:      rdata = 8'h00;
        endcase
    end

endmodule

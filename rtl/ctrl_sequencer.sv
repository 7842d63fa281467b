// Start-up, PVT search, gear shifting and lock, reference domain.
// A cold start enables the bias with the tail filter bypassed, lets the DCO
// settle at mid codes, finds the PVT code by counting clk125 edges, and then
// restarts the divider into the acquire gear. A preset start loads the preset
// codes and gear and goes straight to that restart. In the run, a sliding
// window on early moves the loop through the gears, declares lock in the
// final gear and sends it back on a silent window or a tracking limit.
module ctrl_sequencer #(
    parameter logic [4:0]  PRESET_PVT      = 5'd16,
    parameter logic [4:0]  PRESET_ACQ      = 5'd10,
    parameter logic [1:0]  PRESET_GEAR     = 2'd1,
    parameter bit          COLD_START      = 1'b0,
    parameter int          HOLD_CYCLES     = 4,
    parameter int          SETTLE_CYCLES   = 32
) (
    input  logic               clk_ref,
    input  logic               rst_n,

    // Control and presets
    input  logic               enable,
    input  logic               restart,
    input  logic               cold_start,
    input  logic [4:0]         preset_pvt,
    input  logic [4:0]         preset_acq,
    input  logic [14:0]        preset_integral,
    input  logic [1:0]         preset_gear,
    input  logic               tail_fast,
    input  logic               decision_valid,

    // Active settings
    input  logic [7:0]         rail_step,
    input  logic [9:0]         count_target,
    input  logic [9:0]         no_band_low,
    input  logic [9:0]         no_band_high,

    // Edge count, window and filter
    input  logic [9:0]         count,
    input  logic               full,
    input  logic               holds,
    input  logic               silent,
    input  logic               change,
    input  logic [14:0]        integral_next,
    input  logic [4:0]         acquire_floor,
    input  logic [4:0]         acquire_code,

    output logic [2:0]         state,
    output logic [1:0]         gear,
    output logic [4:0]         pvt,
    output logic [4:0]         acq,
    output logic               locked,
    output logic               no_band,
    output logic               release_divider,
    output logic               window,
    output logic [9:0]         last_count,
    output logic               count_clear,
    output logic               step,
    output logic               apply,
    output logic               window_clear,
    output logic               track_load,
    output logic signed [17:0] track_value,
    output logic               acquire_load,
    output logic [10:0]        acquire_value
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] SETTLE  = 3'd2;
    localparam logic [2:0] SEARCH  = 3'd3;
    localparam logic [2:0] HOLD    = 3'd4;
    localparam logic [2:0] RUN     = 3'd5;
    localparam logic [2:0] NO_BAND = 3'd6;

    localparam logic [1:0] GEAR_ACQUIRE = 2'd0;
    localparam logic [1:0] GEAR_FAST    = 2'd1;
    localparam logic [1:0] GEAR_FINE    = 2'd3;

    localparam logic [4:0]  START_PVT      = 5'd16;
    localparam logic [14:0] START_INTEGRAL = 15'd16384;
    // The proportional kick keeps a pinned integral off its limit now and
    // then, so we take "at a limit" as within half a unit of it.
    localparam logic [14:0] NEAR_BOTTOM    = 15'd3071;
    localparam logic [14:0] NEAR_TOP       = 15'd29696;

    // Search timing in reference cycles from a new trial code
    localparam logic [7:0] COUNT_OPEN  = 8'd1;
    localparam logic [7:0] COUNT_CLOSE = 8'd129;
    localparam logic [7:0] COUNT_READ  = 8'd133;

    logic [7:0]  timer;
    logic        preset_entry, retried;
    logic [4:0]  acquire_start;
    logic [2:0]  bit_index;
    logic [4:0]  result;
    logic        recount;
    logic [6:0]  held;
    logic [7:0]  blank;
    logic        quiet, quiet_active;
    logic        recentre_due, recentre_up;
    logic [7:0]  quiet_timer;
    logic [5:0]  limit_run;
    logic [7:0]  edge_run;
    logic [8:0]  acquire_run;
    logic [20:0] sum;

    logic        active, tracking_gear, window_holds, near_limit, near_top, at_edge, edge_high;
    logic        rail_event, loss_event, silent_event, shift_event, lock_event, edge_event;
    logic        keep;
    logic [4:0]  kept;
    logic [14:0] value;
    logic [20:0] total;
    logic [14:0] mean;
    logic [16:0] rail_units;
    logic signed [6:0]  residual;
    logic signed [15:0] residual_eighths;
    logic signed [17:0] handover;

    // Run events, at most one a decision
    assign active        = enable && !restart;
    assign step          = state == RUN && decision_valid;
    assign tracking_gear = gear != GEAR_ACQUIRE;
    assign window_holds  = full && holds;
    assign near_top      = integral_next >= NEAR_TOP;
    assign near_limit    = near_top || integral_next <= NEAR_BOTTOM;
    assign edge_high     = acquire_floor == 5'd31;
    assign at_edge       = edge_high || acquire_floor == 5'd0;

    assign rail_event   = active && step && tracking_gear && near_limit && limit_run == 6'd63
                          && (near_top ? acq != 5'd31 : acq != 5'd0);
    assign loss_event   = active && step && tracking_gear && !rail_event && quiet_active && !change
                          && quiet_timer == 8'd255;
    assign quiet        = tracking_gear && !quiet_active && blank == 8'd0 && full && silent;
    assign silent_event = active && step && !rail_event && !loss_event && quiet;
    assign shift_event  = active && step && !rail_event && !loss_event && !silent_event && !edge_event
                          && held == 7'd64 && window_holds && gear != GEAR_FINE;
    assign lock_event   = active && step && !rail_event && !loss_event && !silent_event
                          && held == 7'd64 && window_holds && gear == GEAR_FINE;
    // Out of the acquisition bank's reach the phase slips, early flips every beat and the
    // code leaves its end for a while, so an acquire gear that outlasts its budget also
    // judges the end as soon as the code is back at it.
    assign edge_event   = active && step && !tracking_gear && at_edge
                          && (edge_run == 8'd255 || acquire_run == 9'd511);

    // Rounded mean over the window that ends with this decision
    assign value = tracking_gear ? integral_next : {10'd0, acquire_code};
    assign total = sum + {6'd0, value} + 21'd32;
    assign mean  = total[20:6];

    // An acquisition step in tracking units, held as eighths
    assign rail_units = {1'b0, rail_step, 8'd0};

    // Hand-over to track fast
    // The acquisition code freezes at the rounded mean, and the tracking
    // integral takes up what the rounding left, in 1/64 of a code times the
    // bank ratio, so that track fast starts near the right frequency.
    assign residual         = $signed({1'b0, total[5:0]}) - 7'sd32;
    assign residual_eighths = residual * $signed({1'b0, rail_step});
    assign handover         = $signed({3'd0, START_INTEGRAL}) + $signed({residual_eighths, 2'b00});

    assign apply = state != RUN || shift_event || silent_event || rail_event;
    assign window_clear = state != RUN;

    // Loads of the two integrals
    always_comb begin
        track_load    = 1'b0;
        track_value   = $signed({3'd0, START_INTEGRAL});
        acquire_load  = 1'b0;
        acquire_value = {preset_acq, 6'd0};
        case (state)
            IDLE: begin
                track_load   = 1'b1;
                track_value  = $signed({3'd0, preset_integral});
                acquire_load = 1'b1;
            end
            HOLD: begin
                track_load   = 1'b1;
                acquire_load = 1'b1;
                if (preset_entry)
                    track_value = $signed({3'd0, preset_integral});
                else
                    acquire_value = {acquire_start, 6'd0};
            end
            BIAS, SETTLE, SEARCH, NO_BAND: begin
                track_load   = 1'b1;
                acquire_load = 1'b1;
            end
            default: begin
                if (rail_event) begin
                    track_load  = 1'b1;
                    track_value = near_top ? $signed({3'd0, integral_next}) - $signed({1'b0, rail_units})
                                         : $signed({3'd0, integral_next}) + $signed({1'b0, rail_units});
                end else if (shift_event) begin
                    track_load  = 1'b1;
                    track_value = tracking_gear ? $signed({3'd0, mean}) : handover;
                end
            end
        endcase
    end

    // Search decision
    assign keep = count >= count_target;
    assign kept = keep ? pvt : result;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= COLD_START ? BIAS : HOLD;
            timer           <= '0;
            release_divider <= 1'b0;
            preset_entry    <= 1'b1;
            retried         <= 1'b0;
            acquire_start   <= PRESET_ACQ;
            gear            <= PRESET_GEAR;
            pvt             <= PRESET_PVT;
            acq             <= PRESET_ACQ;
            locked          <= 1'b0;
            no_band         <= 1'b0;
            window          <= 1'b0;
            last_count      <= '0;
            count_clear     <= 1'b0;
            bit_index       <= '0;
            result          <= '0;
            recount         <= 1'b0;
            held            <= '0;
            blank           <= '0;
            quiet_active    <= 1'b0;
            quiet_timer     <= '0;
            recentre_due    <= 1'b0;
            recentre_up     <= 1'b0;
            limit_run       <= '0;
            edge_run        <= '0;
            acquire_run     <= '0;
            sum             <= '0;
        end else if (!active) begin
            state           <= !enable ? IDLE : cold_start ? BIAS : HOLD;
            timer           <= '0;
            release_divider <= 1'b0;
            preset_entry    <= 1'b1;
            retried         <= 1'b0;
            locked          <= 1'b0;
            no_band         <= 1'b0;
            window          <= 1'b0;
            count_clear     <= 1'b0;
            recentre_due    <= 1'b0;
        end else begin
            count_clear <= 1'b0;
            case (state)
                IDLE: begin
                    state <= cold_start ? BIAS : HOLD;
                    pvt   <= preset_pvt;
                    acq   <= preset_acq;
                    gear  <= preset_gear;
                end

                BIAS: begin
                    pvt  <= START_PVT;
                    acq  <= preset_acq;
                    gear <= GEAR_ACQUIRE;
                    if (!tail_fast) begin
                        state           <= SETTLE;
                        release_divider <= 1'b1;
                    end
                end

                SETTLE: begin
                    if (timer == 8'(SETTLE_CYCLES - 1)) begin
                        state       <= SEARCH;
                        timer       <= '0;
                        count_clear <= 1'b1;
                        bit_index <= 3'd4;
                        result    <= '0;
                        recount   <= 1'b0;
                        pvt       <= START_PVT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                SEARCH: begin
                    timer <= timer + 1'b1;
                    if (timer == COUNT_OPEN)
                        window <= 1'b1;
                    if (timer == COUNT_CLOSE)
                        window <= 1'b0;
                    if (timer == COUNT_READ) begin
                        timer       <= '0;
                        last_count  <= count;
                        count_clear <= 1'b1;
                        if (recount) begin
                            if (count < no_band_low) begin
                                state   <= NO_BAND;
                                no_band <= 1'b1;
                            end else begin
                                state           <= HOLD;
                                release_divider <= 1'b0;
                                preset_entry    <= 1'b0;
                                acquire_start   <= preset_acq;
                            end
                        end else if (pvt == 5'd31 && count > no_band_high) begin
                            state   <= NO_BAND;
                            no_band <= 1'b1;
                        end else if (bit_index == 3'd0) begin
                            pvt    <= kept;
                            result <= kept;
                            if (kept == 5'd0) begin
                                recount <= 1'b1;
                            end else begin
                                state           <= HOLD;
                                release_divider <= 1'b0;
                                preset_entry    <= 1'b0;
                                acquire_start   <= preset_acq;
                            end
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            result    <= kept;
                            pvt       <= kept | (5'd1 << (bit_index - 1'b1));
                        end
                    end
                end

                HOLD: begin
                    if (preset_entry) begin
                        pvt  <= preset_pvt;
                        acq  <= preset_acq;
                        gear <= preset_gear;
                    end else begin
                        acq  <= acquire_start;
                        gear <= GEAR_ACQUIRE;
                    end
                    locked       <= 1'b0;
                    held         <= '0;
                    blank        <= preset_entry ? 8'd128 : 8'd0;
                    quiet_active <= 1'b0;
                    quiet_timer  <= '0;
                    limit_run    <= '0;
                    edge_run     <= '0;
                    acquire_run  <= '0;
                    sum          <= '0;
                    // The divider waits for the tail filter, so the DCO
                    // starts on a settled tail on every path.
                    if (timer != 8'(HOLD_CYCLES)) begin
                        timer <= timer + 1'b1;
                    end else if (!tail_fast) begin
                        release_divider <= 1'b1;
                        state           <= RUN;
                    end
                end

                RUN: begin
                    // A re-centring's acquisition step waits one reference
                    // cycle, for the clk125 edge on which the DCO's flops take
                    // the tracking word that makes up for it.
                    if (recentre_due) begin
                        acq          <= recentre_up ? acq + 1'b1 : acq - 1'b1;
                        recentre_due <= 1'b0;
                    end
                    if (step) begin
                        // Window bookkeeping
                        // A window that holds starts the count, and the window
                        // 64 decisions later is judged again.
                        if (held == 7'd0)
                            held <= {6'd0, window_holds};
                        else if (held == 7'd64)
                            held <= '0;
                        else
                            held <= held + 1'b1;
                        sum <= held != 7'd0 && held != 7'd64 ? sum + {6'd0, value} : '0;
                        if (blank != 8'd0)
                            blank <= blank - 1'b1;
                        limit_run <= tracking_gear && near_limit ? limit_run + 1'b1 : 6'd0;
                        edge_run  <= !tracking_gear && at_edge ? edge_run + 1'b1 : 8'd0;
                        if (tracking_gear)
                            acquire_run <= '0;
                        else if (acquire_run != 9'd511)
                            acquire_run <= acquire_run + 1'b1;

                        // Acquisition code
                        if (!tracking_gear)
                            acq <= acquire_code;

                        // Silence after a silent window
                        if (quiet_active) begin
                            if (change) begin
                                quiet_active <= 1'b0;
                                quiet_timer  <= '0;
                            end else if (quiet_timer != 8'd255) begin
                                // held at its end, so a loss put off by a
                                // re-centring comes at the next decision
                                quiet_timer <= quiet_timer + 1'b1;
                            end
                        end

                        if (rail_event) begin
                            recentre_due <= 1'b1;
                            recentre_up  <= near_top;
                            gear   <= GEAR_FAST;
                            locked <= 1'b0;
                            held   <= '0;
                            sum    <= '0;
                            blank  <= 8'd128;
                        end else if (loss_event) begin
                            state           <= HOLD;
                            timer           <= '0;
                            release_divider <= 1'b0;
                            preset_entry    <= 1'b0;
                            acquire_start   <= acq;
                            locked          <= 1'b0;
                        end else if (silent_event) begin
                            quiet_active <= 1'b1;
                            quiet_timer  <= '0;
                            gear         <= GEAR_FAST;
                            locked       <= 1'b0;
                            held         <= '0;
                            sum          <= '0;
                            blank        <= 8'd128;
                        end else if (edge_event) begin
                            if (retried || (edge_high ? pvt == 5'd31 : pvt == 5'd0)) begin
                                state   <= NO_BAND;
                                no_band <= 1'b1;
                            end else begin
                                pvt             <= edge_high ? pvt + 1'b1 : pvt - 1'b1;
                                retried         <= 1'b1;
                                state           <= HOLD;
                                timer           <= '0;
                                release_divider <= 1'b0;
                                preset_entry    <= 1'b0;
                                acquire_start   <= preset_acq;
                            end
                        end else if (shift_event) begin
                            gear  <= gear + 1'b1;
                            held  <= '0;
                            sum   <= '0;
                            blank <= 8'd128;
                            if (!tracking_gear)
                                acq <= mean[4:0];
                        end else if (lock_event) begin
                            locked  <= 1'b1;
                            // each band-edge event gets its own PVT retry
                            retried <= 1'b0;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule

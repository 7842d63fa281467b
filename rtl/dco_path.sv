// Tracking code in the dco domain, clocked on the falling edge of clk125.
// Each cycle registers three candidate codes for the next one (kick up, kick
// down and no kick), and early, taken on the edge 4 ns before the dco_core
// flops take trk, only picks one, so the kick steps the DCO one reference
// cycle after the decision. In dither mode the integral fraction plus the
// kick drives the MASH-2, and in integer mode the kick waits whole reference
// cycles, half units fill the first 8 ns slot and a quarter unit fills it
// every second cycle.
module dco_path #(
    parameter logic [6:0] PRESET_LEVEL = 7'd64,
    parameter bit         DITHER       = 1'b1
) (
    input  logic        clk125,
    input  logic        rst_n,
    input  logic        clk_ref,
    input  logic        early,
    input  logic        decision_valid,
    input  logic [6:0]  level,
    input  logic [7:0]  kp,
    input  logic        tracking,
    input  logic        dither,
    input  logic [1:0]  integer_delay,
    output logic [15:0] trk
);

    localparam int PIPE = 7;

    logic            first_next;
    logic [6:0]      level_q;
    logic [7:0]      kp_q;
    logic            tracking_q, dither_q;
    logic [1:0]      integer_delay_q;
    logic [PIPE-1:0] early_pipe, valid_pipe;
    logic [4:0]      code_up, code_down, code_hold;
    logic [2:0]      fraction_up, fraction_down, fraction_hold;

    logic [2:0]        tap;
    logic              kick_early, kick_valid;
    logic [4:0]        code;
    logic [2:0]        fraction;

    logic [6:0]        level_next;
    logic [7:0]        kp_next;
    logic              tracking_next, dither_next;
    logic [1:0]        integer_delay_next;
    logic signed [9:0] sum_up, sum_down;
    logic [2:0]        fraction_up_next, fraction_down_next, fraction_hold_next;
    logic signed [2:0] carry_up, carry_down, carry_hold;
    logic signed [6:0] base_up, base_down;
    logic [3:0]        units;
    logic              half_unit, alternate;
    logic [4:0]        integer_kick;
    logic [4:0]        code_up_next, code_down_next, code_hold_next;

    function automatic logic [4:0] limit(input logic signed [6:0] value);
        if (value < 0)
            return 5'd0;
        else if (value > 16)
            return 5'd16;
        else
            return 5'(value);
    endfunction

    // This cycle
    // Two clk125 cycles make one reference cycle of kick delay.
    assign tap        = dither_q ? 3'd0 : {integer_delay_q, 1'b0};
    assign kick_early = early_pipe[tap];
    assign kick_valid = valid_pipe[tap] && tracking_q;

    always_comb begin
        if (!kick_valid) begin
            code     = code_hold;
            fraction = fraction_hold;
        end else if (kick_early) begin
            code     = code_up;
            fraction = fraction_up;
        end else begin
            code     = code_down;
            fraction = fraction_down;
        end
    end

    thermometer encoder (
        .code (code),
        .trk  (trk)
    );

    // Next cycle
    // clk_ref is high at the falling clk125 edge just after a reference
    // edge, so the next falling edge sets the code that the next reference
    // edge takes, which fills the first 8 ns slot of that cycle. The
    // reference word is only read for that slot and has 12 ns to arrive.
    always_comb begin
        if (first_next) begin
            level_next         = level;
            kp_next            = kp;
            tracking_next      = tracking;
            dither_next        = dither;
            integer_delay_next = integer_delay;
        end else begin
            level_next         = level_q;
            kp_next            = kp_q;
            tracking_next      = tracking_q;
            dither_next        = dither_q;
            integer_delay_next = integer_delay_q;
        end
    end

    // Dither candidates
    // The kick of up to 16 units can take the sum below 0 or above 16 units,
    // so it is signed and saturated after the carry, never wrapped.
    assign sum_up   = $signed({3'b000, level_next}) + $signed({2'b00, kp_next});
    assign sum_down = $signed({3'b000, level_next}) - $signed({2'b00, kp_next});

    assign base_up            = sum_up[9:3];
    assign base_down          = sum_down[9:3];
    assign fraction_up_next   = sum_up[2:0];
    assign fraction_down_next = sum_down[2:0];
    assign fraction_hold_next = level_next[2:0];

    mash2 modulator (
        .clk125        (clk125),
        .rst_n         (rst_n),
        .enable        (tracking_q && dither_q),
        .fraction      (fraction),
        .fraction_up   (fraction_up_next),
        .fraction_down (fraction_down_next),
        .fraction_hold (fraction_hold_next),
        .carry_up      (carry_up),
        .carry_down    (carry_down),
        .carry_hold    (carry_hold)
    );

    // Integer candidates
    // An odd number of half units puts the extra unit in the first slot, and
    // a quarter unit of kick does so in every second reference cycle.
    assign units        = level_next[6:3];
    assign half_unit    = first_next && level_next[2];
    assign integer_kick = kp_next[7:3] + {4'd0, first_next && kp_next[2]}
                        + {4'd0, first_next && kp_next[1] && alternate};

    always_comb begin
        if (dither_next) begin
            code_up_next   = limit(base_up + 7'(carry_up));
            code_down_next = limit(base_down + 7'(carry_down));
            code_hold_next = limit($signed({3'd0, units}) + 7'(carry_hold));
        end else begin
            code_up_next   = limit($signed({3'd0, units}) + $signed({6'd0, half_unit})
                                   + $signed({2'd0, integer_kick}));
            code_down_next = limit($signed({3'd0, units}) + $signed({6'd0, half_unit})
                                   - $signed({2'd0, integer_kick}));
            code_hold_next = limit($signed({3'd0, units}) + $signed({6'd0, half_unit}));
        end
    end

    // Registers
    // This domain is reset with the divider (rst_n is div_rst_n), because
    // clk125 stops during a restart and could not clear the pipeline or the
    // modulator. first_next leaves reset set, since the first falling edge
    // after the release comes 4 ns before the first divided edge.
    always_ff @(negedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            first_next      <= 1'b1;
            alternate       <= 1'b1;
            level_q         <= PRESET_LEVEL;
            kp_q            <= '0;
            tracking_q      <= 1'b0;
            dither_q        <= DITHER;
            integer_delay_q <= '0;
            early_pipe      <= '0;
            valid_pipe      <= '0;
            code_up         <= {1'b0, PRESET_LEVEL[6:3]};
            code_down       <= {1'b0, PRESET_LEVEL[6:3]};
            code_hold       <= {1'b0, PRESET_LEVEL[6:3]};
            fraction_up     <= '0;
            fraction_down   <= '0;
            fraction_hold   <= '0;
        end else begin
            first_next      <= clk_ref;
            if (first_next)
                alternate <= !alternate;
            level_q         <= level_next;
            kp_q            <= kp_next;
            tracking_q      <= tracking_next;
            dither_q        <= dither_next;
            integer_delay_q <= integer_delay_next;
            early_pipe      <= {early_pipe[PIPE-2:0], early};
            valid_pipe      <= {valid_pipe[PIPE-2:0], decision_valid};
            code_up         <= code_up_next;
            code_down       <= code_down_next;
            code_hold       <= code_hold_next;
            fraction_up     <= fraction_up_next;
            fraction_down   <= fraction_down_next;
            fraction_hold   <= fraction_hold_next;
        end
    end

endmodule

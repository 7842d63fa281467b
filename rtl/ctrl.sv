// Thiloq loop controller.
// The reference domain holds the registers, the sequencer (start-up, PVT
// search, gears and lock) and the loop filter's integrals. The clk125 domain
// holds the edge counter of the search and the tracking path, where the
// proportional kick, the MASH-2 and the thermometer encoder act within one
// reference cycle of the decision.
module ctrl #(
    parameter logic [4:0]  PRESET_PVT      = 5'd16,
    parameter logic [4:0]  PRESET_ACQ      = 5'd10,
    // Integral LSB is 1/2048 unit, so 16384 is 8.0 units
    parameter logic [14:0] PRESET_INTEGRAL = 15'd16384,
    // 0 acquire, 1 track fast, 2 track mid, 3 track dither or integer
    parameter logic [1:0]  PRESET_GEAR     = 2'd1,
    parameter bit          DITHER          = 1'b1,
    parameter logic [1:0]  INTEGER_DELAY   = 2'd1,
    parameter int          HOLD_CYCLES     = 4,
    // Reset value of the tail filter bypass time, 127 cycles is about 2 us
    parameter logic [7:0]  TAIL_FAST_CYCLES = 8'd127,
    // 1 runs the start-up sequence and search, 0 starts at the presets
    parameter bit          COLD_START      = 1'b0,
    // DCO settling before the search, 32 cycles is 0.5 us
    parameter int          SETTLE_CYCLES   = 32
) (
    input  logic        clk_ref,
    input  logic        clk125,
    input  logic        rst_n,
    input  logic        early,

    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,

    output logic [4:0]  pvt,
    output logic [4:0]  acq,
    output logic [15:0] trk,
    output logic        div_rst_n,
    output logic        bias_en,
    output logic        tail_fast,
    output logic        locked,
    output logic        no_band
);

    localparam int FORCE_PVT = 0;
    localparam int FORCE_ACQ = 1;
    localparam int FORCE_TRK = 2;

    logic           ref_rst_n;
    logic           enable, restart, cold_start;
    logic [4:0]     preset_pvt, preset_acq;
    logic [14:0]    preset_integral;
    logic [1:0]     preset_gear;
    logic           apply, dither_active;
    logic [1:0]     integer_delay_active;
    logic [2:0]     force_active;
    logic [4:0]     forced_pvt, forced_acq;
    logic [6:0]     forced_level;
    logic [7:0]     tail_fast_cycles;
    logic           count_clear, counter_rst_n;
    logic [4:0][6:0] gains;
    logic [6:0]     shift_changes, shift_drift, loss_changes;
    logic [7:0]     rail_step;
    logic [9:0]     count_target, no_band_low, no_band_high, count, last_count;

    logic [2:0]     state;
    logic [1:0]     gear;
    logic [4:0]     loop_pvt, loop_acq;
    logic           release_divider, decision_valid, count_window, step, window_clear;
    logic           full, holds, silent, change;
    logic           track_load, acquire_load;
    logic signed [17:0] track_value;
    logic [10:0]    acquire_value;
    logic [14:0]    integral, integral_next;
    logic [4:0]     acquire_floor, acquire_code;
    logic [7:0]     kp;
    logic [3:0]     ki_shift;
    logic [6:0]     level;
    logic           tracking;

    reset_sync ref_reset (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .sync_rst_n (ref_rst_n)
    );

    ctrl_regs #(
        .PRESET_PVT      (PRESET_PVT),
        .PRESET_ACQ      (PRESET_ACQ),
        .PRESET_INTEGRAL (PRESET_INTEGRAL),
        .PRESET_GEAR     (PRESET_GEAR),
        .DITHER          (DITHER),
        .INTEGER_DELAY   (INTEGER_DELAY),
        .COLD_START      (COLD_START),
        .TAIL_FAST_CYCLES (TAIL_FAST_CYCLES)
    ) registers (
        .clk_ref              (clk_ref),
        .rst_n                (ref_rst_n),
        .paddr                (paddr),
        .pwdata               (pwdata),
        .prdata               (prdata),
        .psel                 (psel),
        .penable              (penable),
        .pwrite               (pwrite),
        .enable               (enable),
        .restart              (restart),
        .cold_start           (cold_start),
        .preset_pvt           (preset_pvt),
        .preset_acq           (preset_acq),
        .preset_integral      (preset_integral),
        .preset_gear          (preset_gear),
        .tail_fast_cycles     (tail_fast_cycles),
        .apply                (apply),
        .dither_active        (dither_active),
        .integer_delay_active (integer_delay_active),
        .force_active         (force_active),
        .forced_pvt           (forced_pvt),
        .forced_acq           (forced_acq),
        .forced_level         (forced_level),
        .gain_active          (gains),
        .shift_changes        (shift_changes),
        .shift_drift          (shift_drift),
        .loss_changes         (loss_changes),
        .rail_step            (rail_step),
        .count_target         (count_target),
        .no_band_low          (no_band_low),
        .no_band_high         (no_band_high),
        .state                (state),
        .locked               (locked),
        .no_band              (no_band),
        .gear                 (gear),
        .pvt                  (pvt),
        .acq                  (acq),
        .integral             (integral),
        .last_count           (last_count)
    );

    // The bias follows the enable register, which resets to 1, so the bias is
    // already on while the rest of the controller is held in reset.
    assign bias_en = enable;

    // The tail filter is bypassed while the bias starts, so the DCO's tail
    // settles in well under a microsecond instead of tens. The bypass lasts
    // the register's count of reference cycles from enable.
    logic [7:0] fast_count;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            fast_count <= '0;
        else if (!enable)
            fast_count <= '0;
        else if (tail_fast)
            fast_count <= fast_count + 1'b1;
    end

    assign tail_fast = fast_count < tail_fast_cycles;

    ctrl_sequencer #(
        .PRESET_PVT    (PRESET_PVT),
        .PRESET_ACQ    (PRESET_ACQ),
        .PRESET_GEAR   (PRESET_GEAR),
        .COLD_START    (COLD_START),
        .HOLD_CYCLES   (HOLD_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) sequencer (
        .clk_ref         (clk_ref),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .restart         (restart),
        .cold_start      (cold_start),
        .preset_pvt      (preset_pvt),
        .preset_acq      (preset_acq),
        .preset_integral (preset_integral),
        .preset_gear     (preset_gear),
        .tail_fast       (tail_fast),
        .decision_valid  (decision_valid),
        .rail_step       (rail_step),
        .count_target    (count_target),
        .no_band_low     (no_band_low),
        .no_band_high    (no_band_high),
        .count           (count),
        .full            (full),
        .holds           (holds),
        .silent          (silent),
        .change          (change),
        .integral_next   (integral_next),
        .acquire_floor   (acquire_floor),
        .acquire_code    (acquire_code),
        .state           (state),
        .gear            (gear),
        .pvt             (loop_pvt),
        .acq             (loop_acq),
        .locked          (locked),
        .no_band         (no_band),
        .release_divider (release_divider),
        .window          (count_window),
        .last_count      (last_count),
        .count_clear     (count_clear),
        .step            (step),
        .apply           (apply),
        .window_clear    (window_clear),
        .track_load      (track_load),
        .track_value     (track_value),
        .acquire_load    (acquire_load),
        .acquire_value   (acquire_value)
    );

    // Forced codes hold the presets taken with them whatever the loop does
    assign pvt = force_active[FORCE_PVT] ? forced_pvt : loop_pvt;
    assign acq = force_active[FORCE_ACQ] ? forced_acq : loop_acq;

    lock_window window (
        .clk_ref       (clk_ref),
        .rst_n         (ref_rst_n),
        .clear         (window_clear),
        .step          (step),
        .early         (early),
        .shift_changes (shift_changes),
        .shift_drift   (shift_drift),
        .loss_changes  (loss_changes),
        .ki_shift      (ki_shift),
        .acquire       (gear == 2'd0),
        .integer_mode  (!dither_active),
        .full          (full),
        .holds         (holds),
        .silent        (silent),
        .change        (change)
    );

    loop_filter #(
        .PRESET_INTEGRAL (PRESET_INTEGRAL),
        .PRESET_ACQ      (PRESET_ACQ)
    ) filter (
        .clk_ref          (clk_ref),
        .rst_n            (ref_rst_n),
        .step             (step),
        .early            (early),
        .gear             (gear),
        .dither           (dither_active),
        .gains            (gains),
        .track_load       (track_load),
        .track_value      (track_value),
        .acquire_load     (acquire_load),
        .acquire_value    (acquire_value),
        .integral         (integral),
        .integral_next    (integral_next),
        .acquire_floor    (acquire_floor),
        .acquire_code     (acquire_code),
        .kp               (kp),
        .ki_shift         (ki_shift)
    );

    // Divider release
    // The divider leaves reset on a falling edge of clk_ref, so its first
    // edge lands on the next reference edge. The detector's first decision
    // is made there and reaches early one falling edge later, which is when
    // decision_valid rises.
    always_ff @(negedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            div_rst_n      <= 1'b0;
            decision_valid <= 1'b0;
        end else begin
            div_rst_n      <= release_divider;
            decision_valid <= release_divider && div_rst_n;
        end
    end

    // The counter is cleared with the divider and at the start of every trial
    // of the search, so a trial in which clk125 stops counts nothing. Its two
    // reset terms change on opposite edges of clk_ref.
    assign counter_rst_n = div_rst_n && !count_clear;

    edge_counter counter (
        .clk125 (clk125),
        .rst_n  (counter_rst_n),
        .window (count_window),
        .count  (count)
    );

    assign level    = force_active[FORCE_TRK] ? forced_level : integral[14:8];
    assign tracking = gear != 2'd0 && !force_active[FORCE_TRK];

    dco_path #(
        .PRESET_LEVEL (PRESET_INTEGRAL[14:8]),
        .DITHER       (DITHER)
    ) tracking_path (
        .clk125         (clk125),
        .rst_n          (div_rst_n),
        .clk_ref        (clk_ref),
        .early          (early),
        .decision_valid (decision_valid),
        .level          (level),
        .kp             (kp),
        .tracking       (tracking),
        .dither         (dither_active),
        .integer_delay  (integer_delay_active),
        .trk            (trk)
    );

endmodule

// Thiloq loop controller.
// After reset the bias is enabled, the banks take their preset codes and the
// divider is released on a falling edge of clk_ref for a zero-phase start.
// The loop filter then runs in the preset gear from the preset integral, with
// the integral in the reference domain and the proportional kick, MASH-2 and
// thermometer encoder in the clk125 domain. Register writes to the presets,
// mode and gear take effect at the next restart.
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
    // Tail filter bypass after reset, 64 cycles is about 1 us
    parameter logic [6:0]  TAIL_FAST_CYCLES = 7'd64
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

    logic        ref_rst_n;
    logic        enable, dither, restart;
    logic [1:0]  integer_delay, preset_gear;
    logic [4:0]  preset_pvt, preset_acq;
    logic [14:0] preset_integral, integral;
    logic        load, decision_valid, tracking;
    logic [3:0]  kp;
    logic [1:0]  gear, integer_delay_active;
    logic        dither_active;

    // Held low until the lock detector and the band search are added
    assign locked  = 1'b0;
    assign no_band = 1'b0;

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
        .INTEGER_DELAY   (INTEGER_DELAY)
    ) registers (
        .clk_ref         (clk_ref),
        .rst_n           (ref_rst_n),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .enable          (enable),
        .dither          (dither),
        .restart         (restart),
        .integer_delay   (integer_delay),
        .preset_pvt      (preset_pvt),
        .preset_acq      (preset_acq),
        .preset_integral (preset_integral),
        .preset_gear     (preset_gear),
        .running         (!load),
        .locked          (locked),
        .no_band         (no_band),
        .dither_active   (dither_active),
        .gear            (gear),
        .pvt             (pvt),
        .acq             (acq),
        .integral        (integral)
    );

    // Start and restart
    loop_start #(
        .HOLD_CYCLES (HOLD_CYCLES)
    ) start (
        .clk_ref        (clk_ref),
        .rst_n          (ref_rst_n),
        .start          (enable && !restart),
        .load           (load),
        .div_rst_n      (div_rst_n),
        .decision_valid (decision_valid)
    );

    // The bias follows the enable register, which resets to 1, so the bias is
    // already on while the rest of the controller is held in reset.
    assign bias_en = enable;

    // The tail filter is bypassed while the bias starts, so the DCO's tail
    // settles in well under a microsecond instead of tens.
    logic [6:0] fast_count;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            fast_count <= '0;
        else if (fast_count != TAIL_FAST_CYCLES)
            fast_count <= fast_count + 1'b1;
    end

    assign tail_fast = fast_count != TAIL_FAST_CYCLES;

    // Codes and modes for this run
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            pvt                  <= PRESET_PVT;
            acq                  <= PRESET_ACQ;
            gear                 <= PRESET_GEAR;
            dither_active        <= DITHER;
            integer_delay_active <= INTEGER_DELAY;
        end else begin
            if (load) begin
                pvt                  <= preset_pvt;
                acq                  <= preset_acq;
                gear                 <= preset_gear;
                dither_active        <= dither;
                integer_delay_active <= integer_delay;
            end
        end
    end

    loop_filter #(
        .PRESET_INTEGRAL (PRESET_INTEGRAL)
    ) filter (
        .clk_ref         (clk_ref),
        .rst_n           (ref_rst_n),
        .load            (load),
        .decision_valid  (decision_valid),
        .early           (early),
        .gear            (gear),
        .dither          (dither_active),
        .preset_integral (preset_integral),
        .integral        (integral),
        .kp              (kp),
        .tracking        (tracking)
    );

    dco_path #(
        .PRESET_LEVEL (PRESET_INTEGRAL[14:8]),
        .DITHER       (DITHER)
    ) tracking_path (
        .clk125         (clk125),
        .rst_n          (div_rst_n),
        .clk_ref        (clk_ref),
        .early          (early),
        .decision_valid (decision_valid),
        .level          (integral[14:8]),
        .kp             (kp),
        .tracking       (tracking),
        .dither         (dither_active),
        .integer_delay  (integer_delay_active),
        .trk            (trk)
    );

endmodule

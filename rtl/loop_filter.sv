// Bang-bang loop filter, reference domain.
// The acquire gear steps the acquisition integral and drives the acquisition
// code with its proportional kick, while the tracking integral is held. The
// tracking gears step the tracking integral, whose top bits and the gear's Kp
// go to the dco domain, where the kick is added. Gains come from the gear
// table as shifts, and a load from the sequencer overrides either integral.
module loop_filter #(
    parameter logic [14:0] PRESET_INTEGRAL = 15'd16384,
    parameter logic [4:0]  PRESET_ACQ      = 5'd10
) (
    input  logic           clk_ref,
    input  logic           rst_n,
    input  logic           step,
    input  logic           early,
    input  logic [1:0]     gear,
    input  logic           dither,
    input  logic [4:0][6:0] gains,

    input  logic           track_load,
    input  logic signed [17:0] track_value,
    input  logic           acquire_load,
    input  logic [10:0]    acquire_value,

    output logic [14:0]    integral,
    output logic [14:0]    integral_next,
    output logic [4:0]     acquire_floor,
    output logic [4:0]     acquire_code,
    output logic [7:0]     kp,
    output logic [3:0]     ki_shift
);

    localparam logic [1:0] GEAR_ACQUIRE = 2'd0;
    localparam logic [1:0] GEAR_FINE    = 2'd3;

    // Tracking integral LSB is 1/2048 unit, acquisition integral LSB 1/64 code
    localparam logic signed [17:0] INTEGRAL_MIN = 18'sd2048;
    localparam logic signed [17:0] INTEGRAL_MAX = 18'sd30719;
    localparam logic signed [17:0] ACQUIRE_MAX  = 18'sd2047;

    logic [2:0]         row;
    logic [6:0]         gain;
    logic [2:0]         kp_shift;
    logic [16:0]        ki;
    logic signed [17:0] stepped, acquire_stepped, acquire_kicked;
    logic [14:0]        integral_loaded;
    logic [10:0]        acquire_integral, acquire_next;
    logic [7:0]         acquire_kp;

    function automatic logic [14:0] limit_tracking(input logic signed [17:0] value);
        if (value < INTEGRAL_MIN)
            return 15'(INTEGRAL_MIN);
        else if (value > INTEGRAL_MAX)
            return 15'(INTEGRAL_MAX);
        else
            return 15'(value);
    endfunction

    // Gains of this gear
    assign row      = gear == GEAR_FINE ? (dither ? 3'd3 : 3'd4) : {1'b0, gear};
    assign gain     = gains[row];
    assign kp_shift = gain[2:0];
    assign ki_shift = gain[6:3];
    assign ki       = 17'd1 << ki_shift;

    assign kp = gear == GEAR_ACQUIRE ? 8'd0 : 8'd1 << kp_shift;

    // Tracking step
    assign stepped         = early ? $signed({3'd0, integral}) + $signed({1'b0, ki})
                                   : $signed({3'd0, integral}) - $signed({1'b0, ki});
    assign integral_next   = limit_tracking(stepped);
    assign integral_loaded = limit_tracking(track_value);

    // Acquisition step and kick
    assign acquire_stepped = early ? $signed({7'd0, acquire_integral}) + $signed({1'b0, ki})
                                   : $signed({7'd0, acquire_integral}) - $signed({1'b0, ki});
    assign acquire_next    = acquire_stepped < 0 ? 11'd0
                           : acquire_stepped > ACQUIRE_MAX ? 11'(ACQUIRE_MAX) : 11'(acquire_stepped);
    assign acquire_floor   = acquire_next[10:6];
    assign acquire_kp      = 8'd1 << kp_shift;
    assign acquire_kicked  = early ? $signed({13'd0, acquire_floor}) + $signed({10'd0, acquire_kp})
                                   : $signed({13'd0, acquire_floor}) - $signed({10'd0, acquire_kp});
    assign acquire_code    = acquire_kicked < 0 ? 5'd0
                           : acquire_kicked > 18'sd31 ? 5'd31 : 5'(acquire_kicked);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            integral         <= PRESET_INTEGRAL;
            acquire_integral <= {PRESET_ACQ, 6'd0};
        end else begin
            if (track_load)
                integral <= integral_loaded;
            else if (step && gear != GEAR_ACQUIRE)
                integral <= integral_next;

            if (acquire_load)
                acquire_integral <= acquire_value;
            else if (step && gear == GEAR_ACQUIRE)
                acquire_integral <= acquire_next;
        end
    end

endmodule

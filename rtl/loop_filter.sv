// Bang-bang loop filter, reference domain.
// The integral steps by the gear's Ki at every reference edge from the
// detector's early, once decision_valid shows that early holds a real
// decision. It is held at the preset while load is high and limited so its
// integer part stays 1 to 14. The gear and mode also pick the proportional
// gain, which goes to the dco domain with the top of the integral.
module loop_filter #(
    parameter logic [14:0] PRESET_INTEGRAL = 15'd16384
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        load,
    input  logic        decision_valid,
    input  logic        early,
    input  logic [1:0]  gear,
    input  logic        dither,
    input  logic [14:0] preset_integral,
    output logic [14:0] integral,
    output logic [3:0]  kp,
    output logic        tracking
);

    localparam logic [1:0] GEAR_ACQUIRE = 2'd0;
    localparam logic [1:0] GEAR_FAST    = 2'd1;
    localparam logic [1:0] GEAR_MID     = 2'd2;
    localparam logic [1:0] GEAR_FINE    = 2'd3;

    // Integral LSB is 1/2048 unit
    localparam logic [15:0] INTEGRAL_MIN = 16'd2048;
    localparam logic [15:0] INTEGRAL_MAX = 16'd30719;

    logic [8:0]  ki;
    logic [15:0] stepped, limited;

    // Gains per gear, kp in eighths of a unit
    always_comb begin
        case (gear)
            GEAR_FAST: begin kp = 4'd8; ki = 9'd256; end
            GEAR_MID:  begin kp = 4'd4; ki = 9'd32;  end
            GEAR_FINE: begin
                kp = dither ? 4'd1 : 4'd4;
                ki = dither ? 9'd8 : 9'd32;
            end
            default:   begin kp = 4'd0; ki = 9'd0;   end
        endcase
    end

    // The acquire gear holds the tracking integral and gives no kick until
    // the acquisition loop is added.
    assign tracking = gear != GEAR_ACQUIRE;

    // Step and limit
    always_comb begin
        if (load)
            stepped = {1'b0, preset_integral};
        else if (early)
            stepped = {1'b0, integral} + {7'd0, ki};
        else
            stepped = {1'b0, integral} - {7'd0, ki};

        if (stepped < INTEGRAL_MIN)
            limited = INTEGRAL_MIN;
        else if (stepped > INTEGRAL_MAX)
            limited = INTEGRAL_MAX;
        else
            limited = stepped;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            integral <= PRESET_INTEGRAL;
        else if (load || (decision_valid && tracking))
            integral <= limited[14:0];
    end

endmodule

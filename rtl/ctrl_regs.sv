// APB register block, reference domain.
// Sixteen direct addresses hold control, presets and status, and an index
// register at 0xE opens a table of gains, thresholds and the last count at
// 0xF. Settings that steer the running loop reach it through active copies,
// which follow the registers only while apply is high (outside the run, and
// at a gear shift), so a write never switches a bank halfway. Forced codes
// are such copies too. A value wider than one register is taken whole when
// its low byte is written; its high byte waits in a holding register.
module ctrl_regs #(
    parameter logic [4:0]  PRESET_PVT      = 5'd16,
    parameter logic [4:0]  PRESET_ACQ      = 5'd10,
    parameter logic [14:0] PRESET_INTEGRAL = 15'd16384,
    parameter logic [1:0]  PRESET_GEAR     = 2'd1,
    parameter bit          DITHER          = 1'b1,
    parameter logic [1:0]  INTEGER_DELAY   = 2'd1,
    parameter bit          COLD_START      = 1'b0,
    parameter logic [7:0]  TAIL_FAST_CYCLES = 8'd127
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,

    // Control and presets
    output logic        enable,
    output logic        restart,
    output logic        cold_start,
    output logic [4:0]  preset_pvt,
    output logic [4:0]  preset_acq,
    output logic [14:0] preset_integral,
    output logic [1:0]  preset_gear,
    output logic [7:0]  tail_fast_cycles,

    // Active copies
    input  logic        apply,
    output logic        dither_active,
    output logic [1:0]  integer_delay_active,
    output logic [2:0]  force_active,
    output logic [4:0]  forced_pvt,
    output logic [4:0]  forced_acq,
    output logic [6:0]  forced_level,
    output logic [4:0][6:0] gain_active,
    output logic [6:0]  shift_changes,
    output logic [6:0]  shift_drift,
    output logic [6:0]  loss_changes,
    output logic [7:0]  rail_step,
    output logic [9:0]  count_target,
    output logic [9:0]  no_band_low,
    output logic [9:0]  no_band_high,

    // Status
    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        no_band,
    input  logic [1:0]  gear,
    input  logic [4:0]  pvt,
    input  logic [4:0]  acq,
    input  logic [14:0] integral,
    input  logic [9:0]  last_count
);

    localparam logic [3:0] ADDR_CONTROL     = 4'h0;
    localparam logic [3:0] ADDR_INT_DELAY   = 4'h1;
    localparam logic [3:0] ADDR_PRESET_PVT  = 4'h2;
    localparam logic [3:0] ADDR_PRESET_ACQ  = 4'h3;
    localparam logic [3:0] ADDR_PRESET_INTH = 4'h4;
    localparam logic [3:0] ADDR_PRESET_INTL = 4'h5;
    localparam logic [3:0] ADDR_PRESET_GEAR = 4'h6;
    localparam logic [3:0] ADDR_FORCE       = 4'h7;
    localparam logic [3:0] ADDR_STATUS      = 4'h8;
    localparam logic [3:0] ADDR_PVT         = 4'h9;
    localparam logic [3:0] ADDR_ACQ         = 4'hA;
    localparam logic [3:0] ADDR_INTH        = 4'hB;
    localparam logic [3:0] ADDR_INTL        = 4'hC;
    localparam logic [3:0] ADDR_STATE       = 4'hD;
    localparam logic [3:0] ADDR_INDEX       = 4'hE;
    localparam logic [3:0] ADDR_DATA        = 4'hF;

    // Table behind ADDR_DATA, after the gains of the five gears at 0 to 4
    localparam logic [4:0] INDEX_SHIFT_CHANGES = 5'd5;
    localparam logic [4:0] INDEX_SHIFT_DRIFT  = 5'd6;
    localparam logic [4:0] INDEX_LOSS_CHANGES = 5'd7;
    localparam logic [4:0] INDEX_RAIL_STEP    = 5'd8;
    localparam logic [4:0] INDEX_TARGET_HIGH  = 5'd9;
    localparam logic [4:0] INDEX_TARGET_LOW   = 5'd10;
    localparam logic [4:0] INDEX_LOW_HIGH     = 5'd11;
    localparam logic [4:0] INDEX_LOW_LOW      = 5'd12;
    localparam logic [4:0] INDEX_HIGH_HIGH    = 5'd13;
    localparam logic [4:0] INDEX_HIGH_LOW     = 5'd14;
    localparam logic [4:0] INDEX_COUNT_HIGH   = 5'd15;
    localparam logic [4:0] INDEX_COUNT_LOW    = 5'd16;
    localparam logic [4:0] INDEX_TAIL_FAST    = 5'd17;

    // Gains as {Ki shift, Kp shift}: acquire, track fast, track mid, track
    // dither, track integer. Kp is 2^n acquisition LSB in the acquire gear
    // and 2^n eighths of a unit in the others. Ki is 2^n in the integral's
    // own LSB (1/64 acquisition LSB, or 1/2048 unit).
    localparam logic [34:0] GAIN_RESET = {7'h29, 7'h18, 7'h2A, 7'h3C, 7'h22};

    logic       write;
    logic [7:0] read_data, table_data;
    logic [4:0] index;
    logic       dither;
    logic [1:0] integer_delay;
    logic [2:0] force_codes;
    logic [4:0][6:0] gain;
    logic [6:0] gain_row;
    logic [3:0] ki_field;
    logic [2:0] kp_field;
    logic [6:0] preset_high, integral_high;
    logic [7:0] preset_low, integral_low, target_low, low_low, high_low, count_low;
    logic [1:0] target_high, low_high, high_high, count_high;
    logic [6:0] shift_changes_reg, shift_drift_reg, loss_changes_reg;
    logic [7:0] rail_step_reg;
    logic [9:0] count_target_reg, no_band_low_reg, no_band_high_reg;
    // High bytes waiting for their low byte
    logic [6:0] preset_hold;
    logic [1:0] target_hold, low_hold, high_hold;

    assign write = psel && penable && pwrite;

    // Writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable            <= 1'b1;
            dither            <= DITHER;
            restart           <= 1'b0;
            cold_start        <= COLD_START;
            integer_delay     <= INTEGER_DELAY;
            preset_pvt        <= PRESET_PVT;
            preset_acq        <= PRESET_ACQ;
            preset_integral   <= PRESET_INTEGRAL;
            preset_gear       <= PRESET_GEAR;
            force_codes       <= '0;
            index             <= '0;
            gain              <= GAIN_RESET;
            shift_changes_reg <= 7'd3;
            shift_drift_reg   <= 7'd3;
            loss_changes_reg  <= 7'd2;
            rail_step_reg     <= 8'd72;
            count_target_reg  <= 10'd512;
            no_band_low_reg   <= 10'd507;
            no_band_high_reg  <= 10'd520;
            preset_hold       <= PRESET_INTEGRAL[14:8];
            target_hold       <= 2'd2;
            low_hold          <= 2'd1;
            high_hold         <= 2'd2;
            tail_fast_cycles  <= TAIL_FAST_CYCLES;
        end else begin
            restart <= write && paddr == ADDR_CONTROL && pwdata[2];
            if (write) begin
                case (paddr)
                    ADDR_CONTROL: begin
                        {dither, enable} <= pwdata[1:0];
                        cold_start       <= pwdata[3];
                    end
                    ADDR_INT_DELAY:   integer_delay <= pwdata[1:0];
                    ADDR_PRESET_PVT:  preset_pvt <= pwdata[4:0];
                    ADDR_PRESET_ACQ:  preset_acq <= pwdata[4:0];
                    ADDR_PRESET_INTH: preset_hold <= pwdata[6:0];
                    ADDR_PRESET_INTL: preset_integral <= {preset_hold, pwdata};
                    ADDR_PRESET_GEAR: preset_gear <= pwdata[1:0];
                    ADDR_FORCE:       force_codes <= pwdata[2:0];
                    ADDR_INDEX:       index <= pwdata[4:0];
                    ADDR_DATA: begin
                        case (index)
                            5'd0, 5'd1, 5'd2, 5'd3, 5'd4:
                                gain[index[2:0]] <= {pwdata[7:4], pwdata[2:0]};
                            INDEX_SHIFT_CHANGES: shift_changes_reg <= pwdata[6:0];
                            INDEX_SHIFT_DRIFT:   shift_drift_reg <= pwdata[6:0];
                            INDEX_LOSS_CHANGES:  loss_changes_reg <= pwdata[6:0];
                            INDEX_RAIL_STEP:     rail_step_reg <= pwdata;
                            INDEX_TARGET_HIGH:   target_hold <= pwdata[1:0];
                            INDEX_TARGET_LOW:    count_target_reg <= {target_hold, pwdata};
                            INDEX_LOW_HIGH:      low_hold <= pwdata[1:0];
                            INDEX_LOW_LOW:       no_band_low_reg <= {low_hold, pwdata};
                            INDEX_HIGH_HIGH:     high_hold <= pwdata[1:0];
                            INDEX_HIGH_LOW:      no_band_high_reg <= {high_hold, pwdata};
                            INDEX_TAIL_FAST:     tail_fast_cycles <= pwdata;
                            default: ;
                        endcase
                    end
                    default: ;
                endcase
            end
        end
    end

    // Active copies
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            dither_active        <= DITHER;
            integer_delay_active <= INTEGER_DELAY;
            force_active         <= '0;
            forced_pvt           <= PRESET_PVT;
            forced_acq           <= PRESET_ACQ;
            forced_level         <= PRESET_INTEGRAL[14:8];
            gain_active          <= GAIN_RESET;
            shift_changes        <= 7'd3;
            shift_drift          <= 7'd3;
            loss_changes         <= 7'd2;
            rail_step            <= 8'd72;
            count_target         <= 10'd512;
            no_band_low          <= 10'd507;
            no_band_high         <= 10'd520;
        end else if (apply) begin
            dither_active        <= dither;
            integer_delay_active <= integer_delay;
            force_active         <= force_codes;
            forced_pvt           <= preset_pvt;
            forced_acq           <= preset_acq;
            forced_level         <= preset_integral[14:8];
            gain_active          <= gain;
            shift_changes        <= shift_changes_reg;
            shift_drift          <= shift_drift_reg;
            loss_changes         <= loss_changes_reg;
            rail_step            <= rail_step_reg;
            count_target         <= count_target_reg;
            no_band_low          <= no_band_low_reg;
            no_band_high         <= no_band_high_reg;
        end
    end

    // Reads
    assign gain_row = gain[index[2:0]];
    assign {preset_high, preset_low}     = preset_integral;
    assign {integral_high, integral_low} = integral;
    assign {target_high, target_low}     = count_target_reg;
    assign {low_high, low_low}           = no_band_low_reg;
    assign {high_high, high_low}         = no_band_high_reg;
    assign {count_high, count_low}       = last_count;
    assign {ki_field, kp_field}          = gain_row;

    always_comb begin
        case (index)
            5'd0, 5'd1, 5'd2, 5'd3, 5'd4:
                table_data = {ki_field, 1'b0, kp_field};
            INDEX_SHIFT_CHANGES: table_data = {1'b0, shift_changes_reg};
            INDEX_SHIFT_DRIFT:   table_data = {1'b0, shift_drift_reg};
            INDEX_LOSS_CHANGES:  table_data = {1'b0, loss_changes_reg};
            INDEX_RAIL_STEP:     table_data = rail_step_reg;
            INDEX_TARGET_HIGH:   table_data = {6'd0, target_high};
            INDEX_TARGET_LOW:    table_data = target_low;
            INDEX_LOW_HIGH:      table_data = {6'd0, low_high};
            INDEX_LOW_LOW:       table_data = low_low;
            INDEX_HIGH_HIGH:     table_data = {6'd0, high_high};
            INDEX_HIGH_LOW:      table_data = high_low;
            INDEX_COUNT_HIGH:    table_data = {6'd0, count_high};
            INDEX_COUNT_LOW:     table_data = count_low;
            INDEX_TAIL_FAST:     table_data = tail_fast_cycles;
            default:             table_data = 8'd0;
        endcase
    end

    always_comb begin
        case (paddr)
            ADDR_CONTROL:     read_data = {4'd0, cold_start, 1'b0, dither, enable};
            ADDR_INT_DELAY:   read_data = {6'd0, integer_delay};
            ADDR_PRESET_PVT:  read_data = {3'd0, preset_pvt};
            ADDR_PRESET_ACQ:  read_data = {3'd0, preset_acq};
            ADDR_PRESET_INTH: read_data = {1'b0, preset_high};
            ADDR_PRESET_INTL: read_data = preset_low;
            ADDR_PRESET_GEAR: read_data = {6'd0, preset_gear};
            ADDR_FORCE:       read_data = {5'd0, force_codes};
            ADDR_STATUS:      read_data = {2'd0, gear, dither_active, no_band, locked, state == 3'd5};
            ADDR_PVT:         read_data = {3'd0, pvt};
            ADDR_ACQ:         read_data = {3'd0, acq};
            ADDR_INTH:        read_data = {1'b0, integral_high};
            ADDR_INTL:        read_data = integral_low;
            ADDR_STATE:       read_data = {5'd0, state};
            ADDR_INDEX:       read_data = {3'd0, index};
            ADDR_DATA:        read_data = table_data;
        endcase
    end

    // prdata is registered in the setup phase, so it holds a known value
    // even while paddr floats.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            prdata <= 8'd0;
        else if (psel && !penable && !pwrite)
            prdata <= read_data;
    end

endmodule

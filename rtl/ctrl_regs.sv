// APB register block, reference domain
module ctrl_regs #(
    parameter logic [4:0]  PRESET_PVT      = 5'd16,
    parameter logic [4:0]  PRESET_ACQ      = 5'd10,
    parameter logic [14:0] PRESET_INTEGRAL = 15'd16384,
    parameter logic [1:0]  PRESET_GEAR     = 2'd1,
    parameter bit          DITHER          = 1'b1,
    parameter logic [1:0]  INTEGER_DELAY   = 2'd1
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,

    output logic        enable,
    output logic        dither,
    output logic        restart,
    output logic [1:0]  integer_delay,
    output logic [4:0]  preset_pvt,
    output logic [4:0]  preset_acq,
    output logic [14:0] preset_integral,
    output logic [1:0]  preset_gear,

    input  logic        running,
    input  logic        locked,
    input  logic        no_band,
    input  logic        dither_active,
    input  logic [1:0]  gear,
    input  logic [4:0]  pvt,
    input  logic [4:0]  acq,
    input  logic [14:0] integral
);

    localparam logic [3:0] ADDR_CONTROL     = 4'h0;
    localparam logic [3:0] ADDR_INT_DELAY   = 4'h1;
    localparam logic [3:0] ADDR_PRESET_PVT  = 4'h2;
    localparam logic [3:0] ADDR_PRESET_ACQ  = 4'h3;
    localparam logic [3:0] ADDR_PRESET_INTH = 4'h4;
    localparam logic [3:0] ADDR_PRESET_INTL = 4'h5;
    localparam logic [3:0] ADDR_PRESET_GEAR = 4'h6;
    localparam logic [3:0] ADDR_STATUS      = 4'h8;
    localparam logic [3:0] ADDR_PVT         = 4'h9;
    localparam logic [3:0] ADDR_ACQ         = 4'hA;
    localparam logic [3:0] ADDR_INTH        = 4'hB;
    localparam logic [3:0] ADDR_INTL        = 4'hC;

    logic       write;
    logic [7:0] read_data;
    logic [6:0] preset_high, integral_high;
    logic [7:0] preset_low, integral_low;

    assign {preset_high, preset_low}     = preset_integral;
    assign {integral_high, integral_low} = integral;

    assign write = psel && penable && pwrite;

    // Writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b1;
            dither          <= DITHER;
            restart         <= 1'b0;
            integer_delay   <= INTEGER_DELAY;
            preset_pvt      <= PRESET_PVT;
            preset_acq      <= PRESET_ACQ;
            preset_integral <= PRESET_INTEGRAL;
            preset_gear     <= PRESET_GEAR;
        end else begin
            restart <= write && paddr == ADDR_CONTROL && pwdata[2];
            if (write) begin
                case (paddr)
                    ADDR_CONTROL:     {dither, enable} <= pwdata[1:0];
                    ADDR_INT_DELAY:   integer_delay <= pwdata[1:0];
                    ADDR_PRESET_PVT:  preset_pvt <= pwdata[4:0];
                    ADDR_PRESET_ACQ:  preset_acq <= pwdata[4:0];
                    ADDR_PRESET_INTH: preset_integral[14:8] <= pwdata[6:0];
                    ADDR_PRESET_INTL: preset_integral[7:0] <= pwdata;
                    ADDR_PRESET_GEAR: preset_gear <= pwdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    // Reads
    always_comb begin
        case (paddr)
            ADDR_CONTROL:     read_data = {6'd0, dither, enable};
            ADDR_INT_DELAY:   read_data = {6'd0, integer_delay};
            ADDR_PRESET_PVT:  read_data = {3'd0, preset_pvt};
            ADDR_PRESET_ACQ:  read_data = {3'd0, preset_acq};
            ADDR_PRESET_INTH: read_data = {1'b0, preset_high};
            ADDR_PRESET_INTL: read_data = preset_low;
            ADDR_PRESET_GEAR: read_data = {6'd0, preset_gear};
            ADDR_STATUS:      read_data = {2'd0, gear, dither_active, no_band, locked, running};
            ADDR_PVT:         read_data = {3'd0, pvt};
            ADDR_ACQ:         read_data = {3'd0, acq};
            ADDR_INTH:        read_data = {1'b0, integral_high};
            ADDR_INTL:        read_data = integral_low;
            default:          read_data = 8'd0;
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

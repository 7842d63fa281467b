// ctrl for ngspice d_cosim, one input and one output vector
`timescale 1ps/1ps

module loop_ctrl #(
    parameter logic [4:0]  PRESET_PVT      = 5'd16,
    parameter logic [4:0]  PRESET_ACQ      = 5'd10,
    parameter logic [14:0] PRESET_INTEGRAL = 15'd16384,
    parameter logic [1:0]  PRESET_GEAR     = 2'd1,
    parameter bit          DITHER          = 1'b1,
    parameter int          HOLD_CYCLES     = 4,
    parameter logic [7:0]  TAIL_FAST_CYCLES = 8'd0
) (
    input  wire [3:0]  din,
    output wire [28:0] dout
);

    ctrl #(
        .PRESET_PVT      (PRESET_PVT),
        .PRESET_ACQ      (PRESET_ACQ),
        .PRESET_INTEGRAL (PRESET_INTEGRAL),
        .PRESET_GEAR     (PRESET_GEAR),
        .DITHER          (DITHER),
        .HOLD_CYCLES     (HOLD_CYCLES),
        .TAIL_FAST_CYCLES (TAIL_FAST_CYCLES)
    ) core (
        .clk_ref   (din[0]),
        .clk125    (din[1]),
        .early     (din[2]),
        .rst_n     (din[3]),
        .paddr     (4'd0),
        .pwdata    (8'd0),
        .prdata    (),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .pvt       (dout[4:0]),
        .acq       (dout[9:5]),
        .trk       (dout[25:10]),
        .div_rst_n (dout[26]),
        .bias_en   (dout[27]),
        .tail_fast (dout[28]),
        .locked    (),
        .no_band   ()
    );

endmodule

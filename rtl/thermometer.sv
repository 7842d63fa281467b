// Tracking code to thermometer
module thermometer (
    input  logic [4:0]  code,
    output logic [15:0] trk
);

    always_comb begin
        for (int k = 0; k < 16; k++)
            trk[k] = code > 5'(k);
    end

endmodule

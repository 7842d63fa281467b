// clk125 edge count for the PVT search, both edges.
// The reference domain opens the window for 128 of its cycles and reads the
// count a few cycles after it closes, when both halves have stopped. Each
// half sees the window through its own two-flop synchroniser, so the sum is
// good to two edges.
module edge_counter (
    input  logic       clk125,
    input  logic       rst_n,
    input  logic       window,
    output logic [9:0] count
);

    logic [2:0] rise_sync, fall_sync;
    logic [8:0] rise_count, fall_count;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            rise_sync  <= '0;
            rise_count <= '0;
        end else begin
            rise_sync <= {rise_sync[1:0], window};
            if (rise_sync[1])
                rise_count <= rise_sync[2] ? rise_count + 1'b1 : 9'd1;
        end
    end

    always_ff @(negedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            fall_sync  <= '0;
            fall_count <= '0;
        end else begin
            fall_sync <= {fall_sync[1:0], window};
            if (fall_sync[1])
                fall_count <= fall_sync[2] ? fall_count + 1'b1 : 9'd1;
        end
    end

    // Read only while both halves are still
    assign count = {1'b0, rise_count} + {1'b0, fall_count};

endmodule

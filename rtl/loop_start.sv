// Divider release for a zero-phase restart
module loop_start #(
    parameter int HOLD_CYCLES = 4
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic start,
    output logic load,
    output logic div_rst_n,
    output logic decision_valid
);

    logic [$clog2(HOLD_CYCLES + 1) - 1:0] count;
    logic release_divider;

    // Hold count
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count           <= '0;
            release_divider <= 1'b0;
        end else if (!start) begin
            count           <= '0;
            release_divider <= 1'b0;
        end else if (count != HOLD_CYCLES) begin
            count <= count + 1'b1;
        end else begin
            release_divider <= 1'b1;
        end
    end

    assign load = !release_divider;

    // The divider leaves reset on a falling edge of clk_ref, so its first
    // edge lands on the next reference edge. The detector's first decision
    // is made there and reaches early one falling edge later, which is when
    // decision_valid rises.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            div_rst_n      <= 1'b0;
            decision_valid <= 1'b0;
        end else begin
            div_rst_n      <= release_divider;
            decision_valid <= release_divider && div_rst_n;
        end
    end

endmodule

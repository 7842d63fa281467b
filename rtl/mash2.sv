// Second-order MASH (1-1) on a 3-bit fraction, with carry lookahead.
// The state steps with this cycle's fraction, and the carries that three
// candidate fractions would give in the next cycle are worked out from the
// new state, so the caller can register the next code a cycle early.
module mash2 (
    input  logic              clk125,
    input  logic              rst_n,
    input  logic              enable,
    input  logic        [2:0] fraction,
    input  logic        [2:0] fraction_up,
    input  logic        [2:0] fraction_down,
    input  logic        [2:0] fraction_hold,
    output logic signed [2:0] carry_up,
    output logic signed [2:0] carry_down,
    output logic signed [2:0] carry_hold
);

    logic [2:0] accumulator1, accumulator2;
    logic [3:0] sum1, sum2;
    logic [2:0] next1, next2;
    logic       next_carry2;

    function automatic logic signed [2:0] carry(
        input logic [2:0] state1,
        input logic [2:0] state2,
        input logic       state_carry2,
        input logic [2:0] input_fraction
    );
        logic [3:0] first, second;
        first  = {1'b0, state1} + {1'b0, input_fraction};
        second = {1'b0, state2} + {1'b0, first[2:0]};
        return $signed({2'b00, first[3]}) + $signed({2'b00, second[3]})
             - $signed({2'b00, state_carry2});
    endfunction

    // State step
    assign sum1 = {1'b0, accumulator1} + {1'b0, fraction};
    assign sum2 = {1'b0, accumulator2} + {1'b0, sum1[2:0]};

    assign next1       = enable ? sum1[2:0] : 3'd0;
    assign next2       = enable ? sum2[2:0] : 3'd0;
    assign next_carry2 = enable && sum2[3];

    always_ff @(negedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            accumulator1 <= '0;
            accumulator2 <= '0;
        end else begin
            accumulator1 <= next1;
            accumulator2 <= next2;
        end
    end

    // Lookahead
    assign carry_up   = carry(next1, next2, next_carry2, fraction_up);
    assign carry_down = carry(next1, next2, next_carry2, fraction_down);
    assign carry_hold = carry(next1, next2, next_carry2, fraction_hold);

endmodule

// Sliding 64-decision window on early, judged at every decision.
// It keeps the last 65 decisions, so both the sign changes and the balance of
// early against late inside the window can be updated by what enters and
// leaves it. The outputs describe the window that includes this decision.
module lock_window (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       step,
    input  logic       early,
    input  logic [6:0] shift_changes,
    input  logic [6:0] shift_drift,
    input  logic [3:0] ki_shift,
    input  logic       acquire,
    input  logic       integer_mode,
    input  logic [6:0] loss_changes,
    output logic       full,
    output logic       holds,
    output logic       silent,
    output logic       change
);

    logic [64:0] history;
    logic [6:0]  changes, ones, filled;
    logic [6:0]  changes_next, ones_next, filled_next;
    logic        leaving_change;
    logic [7:0]  balance, drift;
    logic [21:0] moved, allowed;

    assign change         = early ^ history[0];
    assign leaving_change = history[63] ^ history[64];
    assign changes_next   = changes + {6'd0, change} - {6'd0, leaving_change};
    assign ones_next      = ones + {6'd0, early} - {6'd0, history[63]};
    assign filled_next    = filled == 7'd65 ? filled : filled + 1'b1;

    // The integral moved by (early - late) steps of Ki over the window. We
    // hold that against the LSB of the code it drives: one acquisition code
    // (64 LSB) in the acquire gear, 1/8 unit (256 LSB) through the modulator,
    // and half a unit (1024 LSB, one slot) in integer mode.
    assign balance = {ones_next, 1'b0} - 8'd64;
    assign drift   = balance[7] ? -balance : balance;
    assign moved   = {14'd0, drift} << ki_shift;
    assign allowed = acquire ? {9'd0, shift_drift, 6'd0}
                   : integer_mode ? {5'd0, shift_drift, 10'd0} : {7'd0, shift_drift, 8'd0};

    // A window counts once every transition in it is between real decisions
    assign full   = filled_next == 7'd65;
    assign holds  = changes_next >= shift_changes && moved <= allowed;
    assign silent = changes_next < loss_changes;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            changes <= '0;
            ones    <= '0;
            filled  <= '0;
        end else if (clear) begin
            history <= '0;
            changes <= '0;
            ones    <= '0;
            filled  <= '0;
        end else if (step) begin
            history <= {history[63:0], early};
            changes <= changes_next;
            ones    <= ones_next;
            filled  <= filled_next;
        end
    end

endmodule

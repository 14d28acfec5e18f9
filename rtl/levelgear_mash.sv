// ----------------------------------------------------------------------------
// levelgear_mash.sv   MASH 1-1 ratio modulator for the wide gear
// ----------------------------------------------------------------------------

module levelgear_mash (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       step,
    input  logic [4:0] n_value,
    output logic [4:0] ratio
);

    logic accumulator1;
    logic accumulator2;
    logic carry2_last;

    logic sum1;
    logic carry1;
    logic sum2;
    logic carry2;

    logic accumulator1_next;
    logic accumulator2_next;
    logic carry2_last_next;

    logic sum1_next;
    logic carry1_next;
    logic sum2_next;
    logic carry2_next;

    // integer part N >> 1, one-bit fraction N[0]
    assign {carry1, sum1} = accumulator1 + n_value[0];
    assign {carry2, sum2} = accumulator2 + sum1;

    always_comb begin
        if (clear) begin
            accumulator1_next = 1'b0;
            accumulator2_next = 1'b0;
            carry2_last_next  = 1'b0;
        end else if (step) begin
            accumulator1_next = sum1;
            accumulator2_next = sum2;
            carry2_last_next  = carry2;
        end else begin
            accumulator1_next = accumulator1;
            accumulator2_next = accumulator2;
            carry2_last_next  = carry2_last;
        end
    end

    // Both accumulators start from zero on every clear, which keeps the
    // output at int and int + 1 for an odd N and at int alone for an even N.
    // The ratio is formed a cycle ahead from the next accumulator state and
    // registered, to keep the adder off the feedback cycle of p. It is taken
    // only in a cycle without clear, so N has not changed since it was formed.
    // Its reset value is the ratio of the reset N of 15.
    assign {carry1_next, sum1_next} = accumulator1_next + n_value[0];
    assign {carry2_next, sum2_next} = accumulator2_next + sum1_next;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            accumulator1 <= 1'b0;
            accumulator2 <= 1'b0;
            carry2_last  <= 1'b0;
            ratio        <= 5'd7;
        end else begin
            accumulator1 <= accumulator1_next;
            accumulator2 <= accumulator2_next;
            carry2_last  <= carry2_last_next;
            ratio        <= {1'b0, n_value[4:1]} + 5'(carry1_next) + 5'(carry2_next) - 5'(carry2_last_next);
        end
    end

endmodule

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

    // integer part N >> 1, one-bit fraction N[0]
    assign {carry1, sum1} = accumulator1 + n_value[0];
    assign {carry2, sum2} = accumulator2 + sum1;

    // Both accumulators start from zero on every clear, which keeps the
    // output at int and int + 1 for an odd N and at int alone for an even N.
    assign ratio = {1'b0, n_value[4:1]} + 5'(carry1) + 5'(carry2) - 5'(carry2_last);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            accumulator1 <= 1'b0;
            accumulator2 <= 1'b0;
            carry2_last  <= 1'b0;
        end else if (clear) begin
            accumulator1 <= 1'b0;
            accumulator2 <= 1'b0;
            carry2_last  <= 1'b0;
        end else if (step) begin
            accumulator1 <= sum1;
            accumulator2 <= sum2;
            carry2_last  <= carry2;
        end
    end

endmodule

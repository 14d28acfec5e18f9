// ----------------------------------------------------------------------------
// levelgear_gray_counter.sv   feedback edge counter in Gray code
// ----------------------------------------------------------------------------

module levelgear_gray_counter (
    input  logic       clk,
    input  logic       reset_n,
    output logic [7:0] gray
);

    logic [7:0] count;
    logic [7:0] count_next;

    assign count_next = count + 8'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= 8'd0;
            gray  <= 8'd0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule

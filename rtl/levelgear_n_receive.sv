// ----------------------------------------------------------------------------
// levelgear_n_receive.sv   feedback side of the N toggle handshake
// ----------------------------------------------------------------------------

module levelgear_n_receive (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       req,
    input  logic [4:0] n_data,
    output logic [4:0] n_value,
    output logic       update,
    output logic       ack
);

    logic req_sync;

    levelgear_sync req_synchroniser (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (req),
        .q       (req_sync)
    );

    // n_data has been stable for two feedback edges when req_sync moves
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            n_value <= 5'd15;
            update  <= 1'b0;
            ack     <= 1'b0;
        end else begin
            update <= req_sync != ack;
            if (req_sync != ack) begin
                n_value <= n_data;
                ack     <= req_sync;
            end
        end
    end

endmodule

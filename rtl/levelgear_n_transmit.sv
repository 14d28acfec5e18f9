// ----------------------------------------------------------------------------
// levelgear_n_transmit.sv   reference side of the N toggle handshake
// ----------------------------------------------------------------------------

module levelgear_n_transmit (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [4:0] n_value,
    input  logic       send,
    input  logic       ack,
    output logic       req,
    output logic [4:0] n_data,
    output logic       idle
);

    logic ack_sync;
    logic pending;
    logic busy;

    levelgear_sync ack_synchroniser (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (ack),
        .q       (ack_sync)
    );

    assign busy = req != ack_sync;
    assign idle = !pending && !busy;

    // A send that arrives while a transfer is in flight stays pending and
    // goes out after the acknowledge, so the last value written always lands.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            req     <= 1'b0;
            n_data  <= 5'd15;
            pending <= 1'b0;
        end else begin
            if (pending && !busy) begin
                n_data  <= n_value;
                req     <= !req;
                pending <= 1'b0;
            end

            if (send)
                pending <= 1'b1;
        end
    end

endmodule

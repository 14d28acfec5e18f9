// ----------------------------------------------------------------------------
// levelgear_gray_receive.sv   feedback edge count into the reference domain
// ----------------------------------------------------------------------------

module levelgear_gray_receive (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [7:0] fb_gray,
    output logic [7:0] fb_count
);

    logic [7:0] gray_sync;

    levelgear_sync #(.WIDTH(8)) gray_synchroniser (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (fb_gray),
        .q       (gray_sync)
    );

    // Gray to binary
    assign fb_count = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3)
                    ^ (gray_sync >> 4) ^ (gray_sync >> 5) ^ (gray_sync >> 6) ^ (gray_sync >> 7);

endmodule

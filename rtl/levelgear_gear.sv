// ----------------------------------------------------------------------------
// levelgear_gear.sv   gear controller, lock and divider ratio
// ----------------------------------------------------------------------------

module levelgear_gear #(
    parameter int COUNT_RATIO = 16
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       hold,
    input  logic       start_narrow,
    input  logic       counting,
    input  logic [4:0] n_value,
    input  logic       n_update,
    input  logic       win,
    input  logic       rise,
    input  logic       seq,
    output logic [1:0] gear,
    output logic       lock,
    output logic [4:0] p,
    output logic       both_edges
);

    localparam logic [1:0] WIDE   = 2'd0;
    localparam logic [1:0] MIDDLE = 2'd1;
    localparam logic [1:0] NARROW = 2'd2;

    localparam logic [4:0] RUN_LENGTH = 5'd16;
    localparam logic [1:0] MISS_LIMIT = 2'd3;

    logic [4:0] count;
    logic [4:0] count_next;
    logic [1:0] misses;
    logic       seq_last;
    logic       result_new;
    logic       mash_clear;
    logic [4:0] mash_ratio;

    assign result_new = seq != seq_last;
    assign count_next = (count == RUN_LENGTH) ? count : count + 5'd1;
    assign mash_clear = hold || n_update || gear != WIDE;

    levelgear_mash mash (
        .clk     (clk),
        .reset_n (reset_n),
        .clear   (mash_clear),
        .step    (1'b1),
        .n_value (n_value),
        .ratio   (mash_ratio)
    );

    // win, rise and seq are sampled without a synchroniser. The window
    // detector settles them 3 to 4 ns after each feedback edge and holds them
    // to the next, and a synchroniser would shift every result by a cycle.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gear       <= WIDE;
            lock       <= 1'b0;
            count      <= 5'd0;
            misses     <= 2'd0;
            seq_last   <= 1'b0;
            p          <= 5'd7;
            both_edges <= 1'b1;
        end else begin
            seq_last <= seq;

            // loop open or new N
            if (hold || n_update) begin
                gear       <= (hold && start_narrow) ? NARROW : WIDE;
                lock       <= 1'b0;
                count      <= 5'd0;
                misses     <= 2'd0;
                both_edges <= !(hold && start_narrow);
                if (hold && counting)
                    p <= 5'(COUNT_RATIO);
                else if (hold && start_narrow)
                    p <= n_value;
                else
                    p <= n_value >> 1;
            end else begin
                p <= (gear == WIDE) ? mash_ratio : n_value;

                // in-window result
                if (result_new && win) begin
                    misses <= 2'd0;
                    count  <= count_next;

                    if (count_next == RUN_LENGTH) begin
                        case (gear)
                            // A falling-edge result here means this feedback
                            // edge met a rising reference edge, so the first
                            // cycle of ratio N ends on the next rising edge.
                            WIDE: if (!rise) begin
                                gear       <= MIDDLE;
                                count      <= 5'd0;
                                p          <= n_value;
                                both_edges <= 1'b0;
                            end
                            MIDDLE: begin
                                gear  <= NARROW;
                                count <= 5'd0;
                            end
                            default: lock <= 1'b1;
                        endcase
                    end
                end

                // out-of-window result
                if (result_new && !win) begin
                    count <= 5'd0;

                    if (gear != WIDE) begin
                        misses <= misses + 2'd1;

                        if (misses == MISS_LIMIT) begin
                            gear       <= WIDE;
                            lock       <= 1'b0;
                            misses     <= 2'd0;
                            p          <= n_value >> 1;
                            both_edges <= 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule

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

    typedef struct packed {
        logic [1:0] gear;
        logic       lock;
        logic [4:0] count;
        logic [1:0] misses;
        logic [4:0] p;
        logic       both_edges;
    } state_t;

    state_t     state;
    state_t     held;
    state_t     none;
    state_t     outside;
    state_t     in_rise;
    state_t     in_fall;
    state_t     next;
    logic       loop_held;
    logic       seq_last;
    logic [4:0] count_next;
    logic       run_done;
    logic       mash_clear;
    logic [4:0] mash_ratio;

    assign {gear, lock, p, both_edges} = {state.gear, state.lock, state.p, state.both_edges};

    assign loop_held  = hold || n_update;
    assign count_next = (state.count == RUN_LENGTH) ? state.count : state.count + 5'd1;

    // count_next reaches the run length, decoded from count to keep the
    // increment off the path to p
    assign run_done = state.count == RUN_LENGTH - 5'd1 || state.count == RUN_LENGTH;

    assign mash_clear = loop_held || state.gear != WIDE;

    levelgear_mash mash (
        .clk     (clk),
        .reset_n (reset_n),
        .clear   (mash_clear),
        .step    (1'b1),
        .n_value (n_value),
        .ratio   (mash_ratio)
    );

    // ---------------------------------------------------------------- next states
    // win, rise and seq are sampled without a synchroniser. The window
    // detector settles them 3 to 4 ns after each feedback edge and holds them
    // to the next, and a synchroniser would shift every result by a cycle.
    // That leaves about 1 ns of the shortest cycle, so every next state is
    // formed from the registers and the three inputs only pick one.
    always_comb begin
        // loop open or new N
        held            = state;
        held.gear       = (hold && start_narrow) ? NARROW : WIDE;
        held.lock       = 1'b0;
        held.count      = 5'd0;
        held.misses     = 2'd0;
        held.both_edges = !(hold && start_narrow);
        if (hold && counting)
            held.p = 5'(COUNT_RATIO);
        else if (hold && start_narrow)
            held.p = n_value;
        else
            held.p = n_value >> 1;

        // no new result
        none   = state;
        none.p = (state.gear == WIDE) ? mash_ratio : n_value;

        // in-window result
        in_rise        = none;
        in_rise.misses = 2'd0;
        in_rise.count  = count_next;
        if (run_done) begin
            case (state.gear)
                WIDE: ;
                MIDDLE: begin
                    in_rise.gear  = NARROW;
                    in_rise.count = 5'd0;
                end
                default: in_rise.lock = 1'b1;
            endcase
        end

        // A falling-edge result here means this feedback edge met a rising
        // reference edge, so the first cycle of ratio N ends on the next
        // rising edge.
        in_fall = in_rise;
        if (run_done && state.gear == WIDE) begin
            in_fall.gear       = MIDDLE;
            in_fall.count      = 5'd0;
            in_fall.p          = n_value;
            in_fall.both_edges = 1'b0;
        end

        // out-of-window result
        outside       = none;
        outside.count = 5'd0;
        if (state.gear != WIDE) begin
            outside.misses = state.misses + 2'd1;
            if (state.misses == MISS_LIMIT) begin
                outside.gear       = WIDE;
                outside.lock       = 1'b0;
                outside.misses     = 2'd0;
                outside.p          = n_value >> 1;
                outside.both_edges = 1'b1;
            end
        end

        if (loop_held) begin
            none    = held;
            outside = held;
            in_rise = held;
            in_fall = held;
        end
    end

    // ---------------------------------------------------------------- result pick
    // A result is new when seq differs from its last sample, so for each
    // level of seq the candidates are folded with seq_last ahead of the pick.
    state_t outside_high;
    state_t in_rise_high;
    state_t in_fall_high;
    state_t outside_low;
    state_t in_rise_low;
    state_t in_fall_low;

    assign outside_high = seq_last ? none : outside;
    assign in_rise_high = seq_last ? none : in_rise;
    assign in_fall_high = seq_last ? none : in_fall;
    assign outside_low  = seq_last ? outside : none;
    assign in_rise_low  = seq_last ? in_rise : none;
    assign in_fall_low  = seq_last ? in_fall : none;

    // one pick for each group of five or six bits
    levelgear_result_select #(.WIDTH(6)) control_select (
        .seq          (seq),
        .win          (win),
        .rise         (rise),
        .outside_high ({outside_high.gear, outside_high.lock, outside_high.misses, outside_high.both_edges}),
        .in_rise_high ({in_rise_high.gear, in_rise_high.lock, in_rise_high.misses, in_rise_high.both_edges}),
        .in_fall_high ({in_fall_high.gear, in_fall_high.lock, in_fall_high.misses, in_fall_high.both_edges}),
        .outside_low  ({outside_low.gear, outside_low.lock, outside_low.misses, outside_low.both_edges}),
        .in_rise_low  ({in_rise_low.gear, in_rise_low.lock, in_rise_low.misses, in_rise_low.both_edges}),
        .in_fall_low  ({in_fall_low.gear, in_fall_low.lock, in_fall_low.misses, in_fall_low.both_edges}),
        .next         ({next.gear, next.lock, next.misses, next.both_edges})
    );

    levelgear_result_select #(.WIDTH(5)) count_select (
        .seq          (seq),
        .win          (win),
        .rise         (rise),
        .outside_high (outside_high.count),
        .in_rise_high (in_rise_high.count),
        .in_fall_high (in_fall_high.count),
        .outside_low  (outside_low.count),
        .in_rise_low  (in_rise_low.count),
        .in_fall_low  (in_fall_low.count),
        .next         (next.count)
    );

    levelgear_result_select #(.WIDTH(5)) ratio_select (
        .seq          (seq),
        .win          (win),
        .rise         (rise),
        .outside_high (outside_high.p),
        .in_rise_high (in_rise_high.p),
        .in_fall_high (in_fall_high.p),
        .outside_low  (outside_low.p),
        .in_rise_low  (in_rise_low.p),
        .in_fall_low  (in_fall_low.p),
        .next         (next.p)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state.gear       <= WIDE;
            state.lock       <= 1'b0;
            state.count      <= 5'd0;
            state.misses     <= 2'd0;
            state.p          <= 5'd7;
            state.both_edges <= 1'b1;
            seq_last         <= 1'b0;
        end else begin
            state    <= next;
            seq_last <= seq;
        end
    end

endmodule

// ----------------------------------------------------------------------------
// levelgear_result_select.sv   window result picks the next gear state
// ----------------------------------------------------------------------------

// The window inputs arrive late in the feedback cycle. The decoder and the
// pick are kept as modules of their own, so the late inputs meet one decode
// gate and one AND-OR level, because a flattened netlist buries them under
// the next-state logic and a mapped mux tree is slow at the slow corner.
// Every pick has its own decoder, which keeps each decode gate's load to a
// few bits.
(* keep_hierarchy *)
module levelgear_result_decode (
    input  logic       seq,
    input  logic       win,
    input  logic       rise,
    output logic [5:0] pick
);

    assign pick[0] =  seq && !win;
    assign pick[1] =  seq &&  win &&  rise;
    assign pick[2] =  seq &&  win && !rise;
    assign pick[3] = !seq && !win;
    assign pick[4] = !seq &&  win &&  rise;
    assign pick[5] = !seq &&  win && !rise;

endmodule

(* keep_hierarchy *)
module levelgear_result_select #(
    parameter int WIDTH = 16
) (
    input  logic             seq,
    input  logic             win,
    input  logic             rise,
    input  logic [WIDTH-1:0] outside_high,
    input  logic [WIDTH-1:0] in_rise_high,
    input  logic [WIDTH-1:0] in_fall_high,
    input  logic [WIDTH-1:0] outside_low,
    input  logic [WIDTH-1:0] in_rise_low,
    input  logic [WIDTH-1:0] in_fall_low,
    output logic [WIDTH-1:0] next
);

    logic [5:0] pick;

    levelgear_result_decode decode (
        .seq  (seq),
        .win  (win),
        .rise (rise),
        .pick (pick)
    );

    // pick is one-hot
    assign next = ({WIDTH{pick[0]}} & outside_high)
                | ({WIDTH{pick[1]}} & in_rise_high)
                | ({WIDTH{pick[2]}} & in_fall_high)
                | ({WIDTH{pick[3]}} & outside_low)
                | ({WIDTH{pick[4]}} & in_rise_low)
                | ({WIDTH{pick[5]}} & in_fall_low);

endmodule

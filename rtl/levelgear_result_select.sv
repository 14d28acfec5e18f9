// ----------------------------------------------------------------------------
// levelgear_result_select.sv   window result picks the next gear state
// ----------------------------------------------------------------------------

// The window inputs arrive late in the feedback cycle. Kept as its own
// module, this mux is the only logic between them and the gear registers,
// because a flattened netlist buries them under the next-state logic.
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

    logic [WIDTH-1:0] high;
    logic [WIDTH-1:0] low;

    assign high = win ? (rise ? in_rise_high : in_fall_high) : outside_high;
    assign low  = win ? (rise ? in_rise_low  : in_fall_low)  : outside_low;
    assign next = seq ? high : low;

endmodule

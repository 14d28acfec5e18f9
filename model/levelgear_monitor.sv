// ----------------------------------------------------------------------------
// levelgear_monitor.sv   assertions on gear order, lock and trim
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module levelgear_monitor (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       both_edges,
    input  logic       win,
    input  logic       seq,
    input  logic       lock,
    input  logic [1:0] gear
);

    localparam logic [1:0] WIDE   = 2'd0;
    localparam logic [1:0] MIDDLE = 2'd1;
    localparam logic [1:0] NARROW = 2'd2;

    localparam real GAIN_NOMINAL   = 112.5e-6 * 200.0e6 / 15.0;
    localparam real GAIN_TOLERANCE = 0.2;

    int failures = 0;
    bit trace    = 1'b0;

    initial trace = $test$plusargs("trace");

    always @(gear or lock) if (trace)
        $display("trace %0.3f us: gear %0d lock %0b vctrl %0.4f", $realtime * 1.0e-6, gear, lock,
                 levelgear_harness.model.vctrl_now());

    task automatic fail(input string what);
        failures++;
        $display("assertion failed at %0.3f us: %s", $realtime * 1.0e-6, what);
    endtask

    // ---------------------------------------------------------------- gear order
    // A run started with start_narrow may enter the narrow gear directly,
    // once, as its loop closes.
    logic [1:0] gear_last    = WIDE;
    bit         narrow_start = 1'b0;

    always @(posedge clk_ref) begin
        if (rst_n === 1'b1 && !$isunknown(gear) && gear != gear_last) begin
            if (!(gear == WIDE || (gear_last == WIDE && gear == MIDDLE)
                              || (gear_last == MIDDLE && gear == NARROW)
                              || (gear_last == WIDE && gear == NARROW && narrow_start)))
                fail($sformatf("gear %0d follows gear %0d", gear, gear_last));
            narrow_start = 1'b0;
        end
        if (!$isunknown(gear)) gear_last = gear;
    end

    // ---------------------------------------------------------------- lock flag
    // In-window results since the status gear turned narrow. The flag and
    // the gear cross through the same synchronisers, and a correct flag is
    // seen after 17 such results, so a flag seen after fewer than 16 came
    // at least two comparisons early.
    localparam int LOCK_RUN = 16;

    int  narrow_run   = 0;
    bit  lock_last    = 1'b0;
    logic seq_last    = 1'b0;

    always @(seq) begin
        if (gear === NARROW && seq !== seq_last) begin
            if (win === 1'b1) narrow_run++;
            else              narrow_run = 0;
        end
        seq_last = seq;
    end

    always @(posedge clk_ref) begin
        if (gear !== NARROW) narrow_run = 0;

        if (lock === 1'b1 && gear !== NARROW)
            fail($sformatf("lock flag in gear %0d", gear));
        if (trace && lock === 1'b1 && !lock_last)
            $display("trace %0.3f us: lock flag after %0d in-window comparisons in the narrow gear",
                     $realtime * 1.0e-6, narrow_run);
        if (lock === 1'b1 && !lock_last && narrow_run < LOCK_RUN)
            fail($sformatf("lock flag after %0d in-window comparisons in the narrow gear", narrow_run));
        lock_last = lock === 1'b1;
    end

    // ---------------------------------------------------------------- first middle comparison
    // both_edges falls at the feedback edge that starts the first cycle of
    // ratio N. The result that follows is still that edge's own comparison,
    // so the one after it is the first of the middle gear.
    int  middle_results = 0;
    int  middle_shifts  = 0;

    always @(negedge both_edges) if (enable === 1'b1 && rst_n === 1'b1) middle_results = 2;

    always @(seq) if (middle_results > 0) begin
        middle_results--;
        if (middle_results == 0) begin
            middle_shifts++;
            if (trace) $display("trace %0.3f us: first middle comparison win %0b", $realtime * 1.0e-6, win);
            if (win !== 1'b1) fail("first comparison of the middle gear out of the window");
        end
    end

    // ---------------------------------------------------------------- trim
    function automatic real gain_ratio(input real current, input real kvco, input int n);
        return current * kvco / n / GAIN_NOMINAL;
    endfunction

    task automatic check_trim(input real ratio_to_nominal);
        if (ratio_to_nominal < 1.0 - GAIN_TOLERANCE || ratio_to_nominal > 1.0 + GAIN_TOLERANCE)
            fail($sformatf("I*Kvco/N is %0.3f of nominal after the trim", ratio_to_nominal));
    endtask

endmodule

// ----------------------------------------------------------------------------
// levelgear_supervisor.sv   feedback clock rate and wide-gear time check
// ----------------------------------------------------------------------------

module levelgear_supervisor (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       active,
    input  logic       n_changed,
    input  logic [1:0] gear,
    input  logic [7:0] fb_count,
    output logic       fail
);

    localparam logic [1:0] WIDE = 2'd0;

    localparam logic [7:0] ADVANCE_MIN = 8'd15;
    localparam logic [7:0] ADVANCE_MAX = 8'd17;
    localparam logic [9:0] WIDE_LIMIT  = 10'd999;

    logic [7:0] count_delay [3];
    logic [7:0] count_last;
    logic [7:0] advance;
    logic [3:0] phase;
    logic       steady;
    logic       armed;
    logic [9:0] wide_cycles;

    // The gear arrives through a synchroniser and a two-sample filter, so
    // the count is delayed by three more cycles to trail it. A gear change
    // then never falls inside a judged window of counts.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count_delay[0] <= 8'd0;
            count_delay[1] <= 8'd0;
            count_delay[2] <= 8'd0;
        end else begin
            count_delay[0] <= fb_count;
            count_delay[1] <= count_delay[0];
            count_delay[2] <= count_delay[1];
        end
    end

    assign advance = count_delay[2] - count_last;

    // A window is judged only after a whole window in the middle or narrow
    // gear, and only if the gear stays there to its end.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= 4'd0;
            steady      <= 1'b0;
            armed       <= 1'b0;
            count_last  <= 8'd0;
            wide_cycles <= 10'd0;
            fail        <= 1'b0;
        end else if (!active) begin
            phase       <= 4'd0;
            steady      <= 1'b0;
            armed       <= 1'b0;
            count_last  <= count_delay[2];
            wide_cycles <= 10'd0;
            fail        <= 1'b0;
        end else begin
            fail  <= 1'b0;
            phase <= phase + 4'd1;

            // clk_fb advance over 16 reference cycles
            if (phase == 4'd15) begin
                count_last <= count_delay[2];
                steady     <= gear != WIDE && !n_changed;
                armed      <= steady && gear != WIDE && !n_changed;
                if (armed && gear != WIDE && !n_changed
                        && (advance < ADVANCE_MIN || advance > ADVANCE_MAX))
                    fail <= 1'b1;
            end else if (gear == WIDE || n_changed) begin
                steady <= 1'b0;
                armed  <= 1'b0;
            end

            // time in the wide gear
            if (gear != WIDE || n_changed) begin
                wide_cycles <= 10'd0;
            end else begin
                wide_cycles <= wide_cycles + 10'd1;
                if (wide_cycles == WIDE_LIMIT)
                    fail <= 1'b1;
            end
        end
    end

endmodule

// ----------------------------------------------------------------------------
// levelgear_sequencer.sv   start-up and restart sequence of the loop
// ----------------------------------------------------------------------------

module levelgear_sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       fast_start,
    input  logic       start_narrow,
    input  logic       n_idle,
    input  logic       fail,
    output logic       resend,
    output logic       hold,
    output logic       started,
    output logic       closed,
    output logic       narrow_mode,
    output logic [1:0] preset,
    output logic       preset_en
);

    localparam logic [1:0] STATE_START  = 2'd0;
    localparam logic [1:0] STATE_PRESET = 2'd1;
    localparam logic [1:0] STATE_CLOSED = 2'd2;

    localparam logic [1:0] PRESET_MID    = 2'd1;
    localparam logic [7:0] PRESET_CYCLES = 8'd100;
    localparam logic [7:0] FAST_CYCLES   = 8'd4;
    localparam logic [7:0] SEND_TIMEOUT  = 8'd255;

    logic [1:0] state;
    logic [7:0] timer;
    logic       first;
    logic       fast;

    // The start modes are taken once, at the release of reset, and skip the
    // preset so that vctrl keeps the value the run was started with. A
    // restart after a supervisor miss always runs the full preset.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= STATE_START;
            timer       <= 8'd0;
            first       <= 1'b1;
            fast        <= 1'b0;
            narrow_mode <= 1'b0;
            resend      <= 1'b0;
            started     <= 1'b0;
            hold        <= 1'b1;
            closed      <= 1'b0;
            preset      <= PRESET_MID;
            preset_en   <= 1'b0;
        end else begin
            resend <= 1'b0;

            case (state)
                STATE_START: begin
                    fast        <= first && (fast_start || start_narrow);
                    narrow_mode <= first && start_narrow;
                    preset_en   <= !(first && (fast_start || start_narrow));
                    first       <= 1'b0;
                    started     <= 1'b1;
                    resend      <= 1'b1;
                    timer       <= 8'd0;
                    state       <= STATE_PRESET;
                end

                // preset vctrl, resend N, then close
                STATE_PRESET: begin
                    timer <= timer + 8'd1;

                    if (n_idle && timer >= (fast ? FAST_CYCLES : PRESET_CYCLES) - 8'd1) begin
                        state     <= STATE_CLOSED;
                        hold      <= 1'b0;
                        closed    <= 1'b1;
                        preset_en <= 1'b0;
                    end else if (timer == SEND_TIMEOUT) begin
                        state <= STATE_START;
                    end
                end

                STATE_CLOSED: begin
                    if (fail) begin
                        state       <= STATE_START;
                        narrow_mode <= 1'b0;
                        hold        <= 1'b1;
                        closed      <= 1'b0;
                        preset_en   <= 1'b1;
                    end
                end

                default: state <= STATE_START;
            endcase
        end
    end

endmodule

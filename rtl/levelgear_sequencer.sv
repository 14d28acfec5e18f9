// ----------------------------------------------------------------------------
// levelgear_sequencer.sv   start-up sequence, band search and trim
// ----------------------------------------------------------------------------

module levelgear_sequencer #(
    parameter int COUNT_RATIO   = 16,
    parameter int COUNT_CYCLES  = 1024,
    parameter int SETTLE_CYCLES = 100
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       fast_start,
    input  logic       start_narrow,
    input  logic [4:0] n_value,
    input  logic       n_written,
    input  logic       n_idle,
    input  logic       fail,
    input  logic [3:0] band_register,
    input  logic       band_override,
    input  logic [2:0] code_register,
    input  logic       code_override,
    input  logic [7:0] fb_count,
    output logic       resend,
    output logic       hold,
    output logic       counting,
    output logic       started,
    output logic       closed,
    output logic       narrow_mode,
    output logic [1:0] preset,
    output logic       preset_en,
    output logic [3:0] band,
    output logic [2:0] code,
    output logic       band_error,
    output logic       trim_error
);

    localparam int SCALE        = COUNT_CYCLES / COUNT_RATIO;
    localparam int COUNT_WIDTH  = $clog2(64 * SCALE);
    localparam int SEND_TIMEOUT = SETTLE_CYCLES + 155;
    localparam int TIMER_WIDTH  = $clog2(SEND_TIMEOUT + 1);

    localparam logic [2:0] STATE_START  = 3'd0;
    localparam logic [2:0] STATE_SETTLE = 3'd1;
    localparam logic [2:0] STATE_COUNT  = 3'd2;
    localparam logic [2:0] STATE_TRIM   = 3'd3;
    localparam logic [2:0] STATE_PRESET = 3'd4;
    localparam logic [2:0] STATE_CLOSED = 3'd5;

    localparam logic [2:0] PHASE_SEARCH  = 3'd0;
    localparam logic [2:0] PHASE_BRACKET = 3'd1;
    localparam logic [2:0] PHASE_MIDDLE  = 3'd2;
    localparam logic [2:0] PHASE_LOW     = 3'd3;
    localparam logic [2:0] PHASE_HIGH    = 3'd4;

    localparam logic [1:0] PRESET_LOW    = 2'd0;
    localparam logic [1:0] PRESET_MIDDLE = 2'd1;
    localparam logic [1:0] PRESET_HIGH   = 2'd2;

    localparam logic [1:0] STEP_NONE   = 2'd0;
    localparam logic [1:0] STEP_FASTER = 2'd1;
    localparam logic [1:0] STEP_SLOWER = 2'd2;

    localparam logic [TIMER_WIDTH-1:0] FAST_CYCLES = TIMER_WIDTH'(4);

    // The count reads clk_fb through a two-flop synchroniser, so it starts
    // two cycles late to keep a full settling time after each change.
    localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST = TIMER_WIDTH'(SETTLE_CYCLES + 1);
    localparam logic [TIMER_WIDTH-1:0] PRESET_LAST = TIMER_WIDTH'(SETTLE_CYCLES - 1);

    // ---------------------------------------------------------------- count and trim
    logic                   count_start;
    logic                   count_done;
    logic [COUNT_WIDTH-1:0] count;
    logic                   trim_start;
    logic                   trim_done;
    logic [2:0]             trim_code;
    logic                   trim_band_error;
    logic                   trim_code_error;

    levelgear_frequency_counter #(
        .COUNT_CYCLES (COUNT_CYCLES),
        .WIDTH        (COUNT_WIDTH)
    ) frequency_counter (
        .clk     (clk),
        .reset_n (reset_n),
        .start   (count_start),
        .fb_count (fb_count),
        .count   (count),
        .done    (count_done)
    );

    logic [COUNT_WIDTH-1:0] count_low;
    logic [COUNT_WIDTH-1:0] count_middle;
    logic [COUNT_WIDTH-1:0] count_high;

    levelgear_trim #(
        .SCALE (SCALE),
        .WIDTH (COUNT_WIDTH)
    ) trim (
        .clk          (clk),
        .reset_n      (reset_n),
        .start        (trim_start),
        .n_value      (n_value),
        .count_low    (count_low),
        .count_middle (count_middle),
        .count_high   (count_high),
        .done         (trim_done),
        .code         (trim_code),
        .band_error   (trim_band_error),
        .trim_error   (trim_code_error)
    );

    // ---------------------------------------------------------------- targets
    logic [COUNT_WIDTH-1:0] target;
    logic [COUNT_WIDTH:0]   error_count;
    logic [COUNT_WIDTH:0]   error_last;
    logic [COUNT_WIDTH-1:0] last_count;
    logic                   reaches;
    logic                   keep_band;
    logic [1:0]             lock_tap;

    assign target      = COUNT_WIDTH'(n_value * SCALE);
    assign reaches     = count >= target;
    assign error_count = reaches ? count - target : target - count;
    assign error_last  = (last_count >= target) ? last_count - target : target - last_count;

    // A new N keeps the band while its lock voltage, from the stored fit,
    // stays between V_lo and V_hi, which is where those counts sit.
    assign keep_band = count_low <= target && target <= count_high;

    // preset tap nearest the predicted lock voltage
    always_comb begin
        if ({1'b0, target, 1'b0} < {1'b0, count_low} + {1'b0, count_middle})
            lock_tap = PRESET_LOW;
        else if ({1'b0, target, 1'b0} > {1'b0, count_middle} + {1'b0, count_high})
            lock_tap = PRESET_HIGH;
        else
            lock_tap = PRESET_MIDDLE;
    end

    // ---------------------------------------------------------------- sequence
    logic [2:0]             state;
    logic [2:0]             phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   first;
    logic                   fast;
    logic                   calibrated;
    logic                   fit_valid;
    logic                   trim_pending;
    logic [3:0]             search_bit;
    logic [3:0]             last_band;
    logic [1:0]             step;
    logic [3:0]             search_band;

    assign search_band = reaches ? band : band & ~search_bit;

    // The start modes are taken once, at the release of reset, and skip the
    // preset and calibration so that vctrl keeps the value the run was
    // started with. A restart after a supervisor miss always presets.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= STATE_START;
            phase        <= PHASE_SEARCH;
            timer        <= '0;
            first        <= 1'b1;
            fast         <= 1'b0;
            calibrated   <= 1'b0;
            fit_valid    <= 1'b0;
            trim_pending <= 1'b0;
            narrow_mode  <= 1'b0;
            resend       <= 1'b0;
            started      <= 1'b0;
            hold         <= 1'b1;
            counting     <= 1'b0;
            closed       <= 1'b0;
            preset       <= PRESET_MIDDLE;
            preset_en    <= 1'b0;
            count_start  <= 1'b0;
            trim_start   <= 1'b0;
            search_bit   <= 4'b1000;
            band         <= 4'd8;
            code         <= 3'd4;
            last_band    <= 4'd8;
            last_count   <= '0;
            step         <= STEP_NONE;
            count_low    <= '0;
            count_middle <= '0;
            count_high   <= '0;
            band_error   <= 1'b0;
            trim_error   <= 1'b0;
        end else begin
            resend      <= 1'b0;
            count_start <= 1'b0;
            trim_start  <= 1'b0;

            // trim results, also for a new N with the loop closed
            if (trim_done && trim_pending) begin
                trim_pending <= 1'b0;
                code         <= trim_code;
                band_error   <= trim_band_error;
                trim_error   <= trim_code_error && !code_override;
            end

            case (state)
                STATE_START: begin
                    fast         <= first && (fast_start || start_narrow);
                    narrow_mode  <= first && start_narrow;
                    first        <= 1'b0;
                    started      <= 1'b1;
                    resend       <= 1'b1;
                    timer        <= '0;
                    trim_pending <= 1'b0;
                    counting     <= 1'b0;
                    preset       <= PRESET_MIDDLE;
                    preset_en    <= !(first && (fast_start || start_narrow));

                    // The error bits hold the last calibration's result, so a
                    // ring that never calibrates shows them through restarts.
                    if (first && (fast_start || start_narrow)) begin
                        calibrated <= 1'b0;
                        fit_valid  <= 1'b0;
                        band_error <= 1'b0;
                        trim_error <= 1'b0;
                        band       <= band_register;
                        code       <= code_register;
                        state      <= STATE_PRESET;
                    end else if (band_override && code_override) begin
                        calibrated <= 1'b0;
                        fit_valid  <= 1'b0;
                        band_error <= 1'b0;
                        trim_error <= 1'b0;
                        state      <= STATE_PRESET;
                    end else begin
                        calibrated <= 1'b1;
                        fit_valid  <= 1'b0;
                        counting   <= 1'b1;
                        step       <= STEP_NONE;
                        search_bit <= 4'b1000;
                        band       <= band_override ? band_register : 4'd8;
                        phase      <= band_override ? PHASE_MIDDLE : PHASE_SEARCH;
                        state      <= STATE_SETTLE;
                    end
                end

                // wait after a preset or band change
                STATE_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == SETTLE_LAST) begin
                        count_start <= 1'b1;
                        state       <= STATE_COUNT;
                    end
                end

                STATE_COUNT: begin
                    if (count_done) begin
                        timer <= '0;
                        state <= STATE_SETTLE;

                        case (phase)
                            // binary search, band 0 fastest
                            PHASE_SEARCH: begin
                                last_count   <= count;
                                last_band    <= band;
                                search_bit   <= search_bit >> 1;

                                if (search_bit != 4'b0001) begin
                                    band <= search_band | (search_bit >> 1);
                                end else if (reaches && band == 4'd15) begin
                                    count_middle <= count;
                                    preset       <= PRESET_LOW;
                                    phase        <= PHASE_LOW;
                                end else begin
                                    band  <= reaches ? band + 4'd1 : search_band;
                                    phase <= PHASE_BRACKET;
                                end
                            end

                            // the other band that brackets the target
                            PHASE_BRACKET: begin
                                if (error_count < error_last) begin
                                    count_middle <= count;
                                end else begin
                                    count_middle <= last_count;
                                    band         <= last_band;
                                end
                                preset <= PRESET_LOW;
                                phase  <= PHASE_LOW;
                            end

                            PHASE_MIDDLE: begin
                                count_middle <= count;
                                preset       <= PRESET_LOW;
                                phase        <= PHASE_LOW;
                            end

                            PHASE_LOW: begin
                                count_low <= count;
                                preset    <= PRESET_HIGH;
                                phase     <= PHASE_HIGH;
                            end

                            // Band steps never reverse, so a ring with a gap
                            // between bands settles on the second of the two.
                            default: begin
                                count_high <= count;
                                if (!band_override && !reaches && band != 4'd0
                                        && step != STEP_SLOWER) begin
                                    band   <= band - 4'd1;
                                    step   <= STEP_FASTER;
                                    preset <= PRESET_MIDDLE;
                                    phase  <= PHASE_MIDDLE;
                                end else if (!band_override && target < count_low
                                        && band != 4'd15 && step != STEP_FASTER) begin
                                    band   <= band + 4'd1;
                                    step   <= STEP_SLOWER;
                                    preset <= PRESET_MIDDLE;
                                    phase  <= PHASE_MIDDLE;
                                end else begin
                                    fit_valid    <= 1'b1;
                                    trim_start   <= 1'b1;
                                    trim_pending <= 1'b1;
                                    state        <= STATE_TRIM;
                                end
                            end
                        endcase
                    end
                end

                STATE_TRIM: begin
                    if (trim_done) begin
                        counting <= 1'b0;
                        preset   <= lock_tap;
                        timer    <= '0;
                        state    <= STATE_PRESET;
                    end
                end

                // preset vctrl, resend N, then close
                STATE_PRESET: begin
                    timer <= timer + 1'b1;

                    if (n_idle && timer >= (fast ? FAST_CYCLES : PRESET_LAST)) begin
                        state     <= STATE_CLOSED;
                        hold      <= 1'b0;
                        closed    <= 1'b1;
                        preset_en <= 1'b0;
                    end else if (timer == TIMER_WIDTH'(SEND_TIMEOUT)) begin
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

            // A new N during calibration starts it again. Once calibrated,
            // it keeps the band when the fit allows and trims the code for
            // the new N, or else starts again with the loop open.
            if (n_written && calibrated) begin
                if (state == STATE_SETTLE || state == STATE_COUNT || state == STATE_TRIM) begin
                    state <= STATE_START;
                end else if (state == STATE_PRESET || state == STATE_CLOSED) begin
                    if (band_override || (fit_valid && keep_band)) begin
                        if (fit_valid) begin
                            trim_start   <= 1'b1;
                            trim_pending <= 1'b1;
                        end
                    end else begin
                        state       <= STATE_START;
                        narrow_mode <= 1'b0;
                        hold        <= 1'b1;
                        closed      <= 1'b0;
                        preset_en   <= 1'b1;
                    end
                end
            end
        end
    end

endmodule

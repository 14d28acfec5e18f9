// ----------------------------------------------------------------------------
// levelgear_trim.sv   pump code from the three-count ring fit
// ----------------------------------------------------------------------------

module levelgear_trim #(
    parameter int SCALE = 64,
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [4:0]       n_value,
    input  logic [WIDTH-1:0] count_low,
    input  logic [WIDTH-1:0] count_middle,
    input  logic [WIDTH-1:0] count_high,
    output logic             done,
    output logic [2:0]       code,
    output logic             band_error,
    output logic             trim_error
);

    localparam int SLOPE_WIDTH        = 11;
    localparam int TERM_WIDTH         = 10;
    localparam int MULTIPLIER_WIDTH   = 11;
    localparam int MULTIPLICAND_WIDTH = 24;
    localparam int SUM_WIDTH          = 25;
    localparam int SQUARE_WIDTH       = 18;
    localparam int QUOTIENT_WIDTH     = 20;
    localparam int SEGMENT_ONE        = 8;
    localparam int SEGMENT_TWO        = 16;

    localparam logic [SQUARE_WIDTH-1:0] SQUARE_LIMIT = '1;

    // Quotient thresholds of the code choice. The target 4 + code is
    // 9 T / (15 S), which puts I K_vco / N at 112.5 uA x 200 MHz/V / 15, so
    // each threshold is 3600 m (m + 1) x 64 / 81, rounded.
    localparam logic [19:0] Q_LOW    = 20'd31605;   // (4 / 1.2)^2
    localparam logic [19:0] Q_HIGH   = 20'd537778;  // (11 / 0.8)^2
    localparam logic [19:0] Q_STEP_5 = 20'd56889;   // 4 x 5
    localparam logic [19:0] Q_STEP_6 = 20'd85333;
    localparam logic [19:0] Q_STEP_7 = 20'd119467;
    localparam logic [19:0] Q_STEP_8 = 20'd159289;
    localparam logic [19:0] Q_STEP_9 = 20'd204800;
    localparam logic [19:0] Q_STEP_A = 20'd256000;
    localparam logic [19:0] Q_STEP_B = 20'd312889;  // 10 x 11

    localparam logic [2:0] OP_SQUARE = 3'd0;
    localparam logic [2:0] OP_CURVE  = 3'd1;
    localparam logic [2:0] OP_OFFSET = 3'd2;
    localparam logic [2:0] OP_BEND   = 3'd3;
    localparam logic [2:0] OP_UPPER  = 3'd4;
    localparam logic [2:0] OP_LOWER  = 3'd5;
    localparam logic [2:0] OP_DIVIDE = 3'd6;

    localparam logic [2:0] STATE_IDLE   = 3'd0;
    localparam logic [2:0] STATE_LOAD   = 3'd1;
    localparam logic [2:0] STATE_RUN    = 3'd2;
    localparam logic [2:0] STATE_STORE  = 3'd3;
    localparam logic [2:0] STATE_CHECK  = 3'd4;
    localparam logic [2:0] STATE_DIVIDE = 3'd5;

    // The widths hold the default 1024-cycle count at ratio 16, and the
    // target and the dividend are shifts by log2(SCALE).
    if (SCALE != 64 || WIDTH != 12) begin : scale_check
        $error("levelgear_trim: widths are set for SCALE 64 and WIDTH 12");
    end

    // ---------------------------------------------------------------- fit terms
    // The terms saturate. A count 512 or more from the target, or a fit that
    // bends by as much, is a failed calibration whatever the code.
    logic [4:0]                    n_held;
    logic [WIDTH-1:0]              target;
    logic signed [WIDTH:0]         slope_full;
    logic signed [WIDTH+1:0]       curve_full;
    logic signed [WIDTH:0]         offset_full;
    logic signed [SLOPE_WIDTH-1:0] slope;
    logic signed [TERM_WIDTH-1:0]  curve;
    logic signed [TERM_WIDTH-1:0]  offset;

    assign target      = WIDTH'(n_held) << $clog2(SCALE);
    assign slope_full  = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
    assign curve_full  = $signed({2'b0, count_high}) + $signed({2'b0, count_low})
                       - $signed({1'b0, count_middle, 1'b0});
    assign offset_full = $signed({1'b0, target}) - $signed({1'b0, count_middle});

    function automatic logic signed [SLOPE_WIDTH-1:0] clamp_slope(input logic signed [WIDTH:0] value);
        if (value > 1023)       return 11'sd1023;
        else if (value < -1024) return -11'sd1024;
        else                    return SLOPE_WIDTH'(value);
    endfunction

    function automatic logic signed [TERM_WIDTH-1:0] clamp_term(input logic signed [WIDTH+1:0] value);
        if (value > 511)       return 10'sd511;
        else if (value < -512) return -10'sd512;
        else                   return TERM_WIDTH'(value);
    endfunction

    assign slope  = clamp_slope(slope_full);
    assign curve  = clamp_term(curve_full);
    assign offset = clamp_term((WIDTH + 2)'(offset_full));

    // ---------------------------------------------------------------- shared adder
    logic [2:0]                           state;
    logic [2:0]                           operation;
    logic signed [SUM_WIDTH-1:0]          accumulator;
    logic signed [MULTIPLICAND_WIDTH-1:0] multiplicand;
    logic signed [MULTIPLIER_WIDTH-1:0]   multiplier;
    logic                                 subtract;
    logic                                 negative;
    logic                                 shifted;
    logic                                 last_bit;
    logic signed [SUM_WIDTH-1:0]          augend;
    logic [SUM_WIDTH-1:0]                 operand;
    logic signed [SUM_WIDTH-1:0]          sum;

    // A multiplier of all ones is its own sign bit, worth minus one.
    assign last_bit = multiplier == '0 || multiplier == '1;
    assign augend   = shifted ? accumulator <<< 1 : accumulator;
    assign operand  = negative ? ~SUM_WIDTH'(multiplicand) : SUM_WIDTH'(multiplicand);

    // A 25-bit ripple misses the 20 ns clock at the slow corner, so the
    // adder is a carry select of three segments, and negative and shifted
    // are registered rather than decoded from the state.
    logic [SEGMENT_ONE:0]             sum_one;
    logic [SEGMENT_TWO-SEGMENT_ONE:0] sum_two;
    logic [SEGMENT_TWO-SEGMENT_ONE:0] sum_two_carry;
    logic [SUM_WIDTH-SEGMENT_TWO-1:0] sum_three;
    logic [SUM_WIDTH-SEGMENT_TWO-1:0] sum_three_carry;
    logic                             carry_two;

    assign sum_one         = {1'b0, augend[SEGMENT_ONE-1:0]} + {1'b0, operand[SEGMENT_ONE-1:0]}
                           + (SEGMENT_ONE + 1)'(negative);
    assign sum_two         = {1'b0, augend[SEGMENT_TWO-1:SEGMENT_ONE]}
                           + {1'b0, operand[SEGMENT_TWO-1:SEGMENT_ONE]};
    assign sum_two_carry   = {1'b0, augend[SEGMENT_TWO-1:SEGMENT_ONE]}
                           + {1'b0, operand[SEGMENT_TWO-1:SEGMENT_ONE]} + 1'b1;
    assign sum_three       = augend[SUM_WIDTH-1:SEGMENT_TWO] + operand[SUM_WIDTH-1:SEGMENT_TWO];
    assign sum_three_carry = augend[SUM_WIDTH-1:SEGMENT_TWO] + operand[SUM_WIDTH-1:SEGMENT_TWO] + 1'b1;
    assign carry_two       = sum_one[SEGMENT_ONE] ? sum_two_carry[SEGMENT_TWO-SEGMENT_ONE]
                                                  : sum_two[SEGMENT_TWO-SEGMENT_ONE];
    assign sum = {carry_two ? sum_three_carry : sum_three,
                  sum_one[SEGMENT_ONE] ? sum_two_carry[SEGMENT_TWO-SEGMENT_ONE-1:0]
                                       : sum_two[SEGMENT_TWO-SEGMENT_ONE-1:0],
                  sum_one[SEGMENT_ONE-1:0]};

    // ---------------------------------------------------------------- code choice
    // With f(u) = c_mid + B u + A u^2 through the counts at u = -1, 0, +1,
    // the slope at the lock count T is S = sqrt(B^2 + 4 A (T - c_mid)), so
    // no root is needed. The divider gives 3600 q = 4096 N^2 SCALE^2 / E with
    // E = 4 S^2, where q = (8 T / (15 S))^2, and comparing it with the
    // thresholds above rounds 4 + code to the nearest code in the log domain.
    logic [QUOTIENT_WIDTH-1:0] quotient;
    logic [2:0]                code_next;

    assign code_next = {2'b0, quotient >= Q_STEP_5} + {2'b0, quotient >= Q_STEP_6}
                     + {2'b0, quotient >= Q_STEP_7} + {2'b0, quotient >= Q_STEP_8}
                     + {2'b0, quotient >= Q_STEP_9} + {2'b0, quotient >= Q_STEP_A}
                     + {2'b0, quotient >= Q_STEP_B};

    // ---------------------------------------------------------------- operations
    logic signed [MULTIPLICAND_WIDTH-1:0] load_multiplicand;
    logic signed [MULTIPLIER_WIDTH-1:0]   load_multiplier;
    logic                                 load_subtract;
    logic                                 load_clear;
    logic [SQUARE_WIDTH-1:0]              square;

    always_comb begin
        load_multiplicand = MULTIPLICAND_WIDTH'(slope);
        load_multiplier   = MULTIPLIER_WIDTH'(slope);
        load_subtract     = 1'b0;
        load_clear        = 1'b0;
        case (operation)
            // E = (2B)^2 + 8 (2A) (T - c_mid)
            OP_SQUARE: begin
                load_clear = 1'b1;
            end
            OP_CURVE: begin
                load_multiplicand = MULTIPLICAND_WIDTH'(curve) <<< 3;
                load_multiplier   = MULTIPLIER_WIDTH'(offset);
            end
            // 50 (f(+-1.4) - T) = 50 (c_mid - T) + 49 (2A) +- 35 (2B),
            // which places the lock voltage against 0.5 and 1.2 V
            OP_OFFSET: begin
                load_multiplicand = MULTIPLICAND_WIDTH'(offset);
                load_multiplier   = MULTIPLIER_WIDTH'(50);
                load_subtract     = 1'b1;
                load_clear        = 1'b1;
            end
            OP_BEND: begin
                load_multiplicand = MULTIPLICAND_WIDTH'(curve);
                load_multiplier   = MULTIPLIER_WIDTH'(49);
            end
            OP_UPPER: begin
                load_multiplier   = MULTIPLIER_WIDTH'(35);
            end
            default: begin
                load_multiplier   = MULTIPLIER_WIDTH'(70);
                load_subtract     = 1'b1;
            end
        endcase
    end

    // ---------------------------------------------------------------- sequence
    logic                 too_slow;
    logic [8:0]           n_square;
    logic [SUM_WIDTH-1:0] remainder_start;

    always_comb begin
        case (n_held)
            5'd12:   n_square = 9'd144;
            5'd13:   n_square = 9'd169;
            5'd14:   n_square = 9'd196;
            5'd15:   n_square = 9'd225;
            5'd16:   n_square = 9'd256;
            5'd17:   n_square = 9'd289;
            default: n_square = 9'd324;
        endcase
    end

    // dividend 4096 N^2 SCALE^2, of which the low twenty bits are zero
    assign remainder_start = SUM_WIDTH'(n_square) << (2 * $clog2(SCALE) - 8);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= STATE_IDLE;
            operation    <= OP_SQUARE;
            n_held       <= 5'd15;
            accumulator  <= '0;
            multiplicand <= '0;
            multiplier   <= '0;
            subtract     <= 1'b0;
            negative     <= 1'b0;
            shifted      <= 1'b0;
            square       <= '0;
            too_slow     <= 1'b0;
            quotient     <= '0;
            done         <= 1'b0;
            code         <= 3'd4;
            band_error   <= 1'b0;
            trim_error   <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                STATE_LOAD: begin
                    multiplicand <= load_multiplicand;
                    multiplier   <= load_multiplier;
                    subtract     <= load_subtract;
                    negative     <= load_subtract ^ (load_multiplier == '1);
                    if (load_clear)
                        accumulator <= '0;
                    state <= STATE_RUN;
                end

                // shift and add, one multiplier bit a cycle
                STATE_RUN: begin
                    if (multiplier[0])
                        accumulator <= sum;
                    multiplicand <= multiplicand <<< 1;
                    multiplier   <= multiplier >>> 1;
                    negative     <= subtract ^ (&multiplier[MULTIPLIER_WIDTH-1:1]);
                    if (last_bit)
                        state <= STATE_STORE;
                end

                STATE_STORE: begin
                    operation <= operation + 3'd1;
                    state     <= STATE_LOAD;
                    case (operation)
                        // Without a root in the band the slope at V_mid is
                        // kept, and a flat or falling ring leaves E at zero.
                        OP_SQUARE, OP_CURVE: begin
                            if (accumulator > 0 && (operation == OP_CURVE || slope > 0))
                                square <= (accumulator[SUM_WIDTH-1:SQUARE_WIDTH] != '0)
                                        ? SQUARE_LIMIT : SQUARE_WIDTH'(accumulator);
                            else if (operation == OP_SQUARE)
                                square <= '0;
                        end
                        OP_UPPER: too_slow <= accumulator < 0;
                        OP_LOWER: begin
                            band_error   <= too_slow || accumulator > 0;
                            multiplicand <= MULTIPLICAND_WIDTH'(square);
                            accumulator  <= $signed(remainder_start);
                            multiplier   <= MULTIPLIER_WIDTH'(QUOTIENT_WIDTH);
                            quotient     <= '0;
                            negative     <= 1'b1;
                            state        <= STATE_CHECK;
                        end
                        OP_DIVIDE: begin
                            code       <= code_next;
                            trim_error <= quotient < Q_LOW || quotient >= Q_HIGH;
                            done       <= 1'b1;
                            state      <= STATE_IDLE;
                        end
                        default: ;
                    endcase
                end

                // Non-restoring division, one quotient bit a cycle. A
                // negative remainder is kept and the divisor added back at
                // the next step, so the sign never selects the remainder.
                // A first bit of one means a quotient past twenty bits,
                // which saturates.
                STATE_CHECK: begin
                    accumulator <= sum;
                    negative    <= !sum[SUM_WIDTH-1];
                    shifted     <= 1'b1;
                    state       <= STATE_DIVIDE;
                    if (!sum[SUM_WIDTH-1]) begin
                        quotient <= '1;
                        shifted  <= 1'b0;
                        state    <= STATE_STORE;
                    end
                end

                STATE_DIVIDE: begin
                    quotient    <= {quotient[QUOTIENT_WIDTH-2:0], !sum[SUM_WIDTH-1]};
                    accumulator <= sum;
                    negative    <= !sum[SUM_WIDTH-1];
                    multiplier  <= multiplier - 1'b1;
                    if (multiplier == MULTIPLIER_WIDTH'(1)) begin
                        shifted <= 1'b0;
                        state   <= STATE_STORE;
                    end
                end

                default: ;
            endcase

            if (start) begin
                n_held    <= n_value;
                operation <= OP_SQUARE;
                shifted   <= 1'b0;
                state     <= STATE_LOAD;
            end
        end
    end

endmodule

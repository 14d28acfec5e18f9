// ----------------------------------------------------------------------------
// levelgear_trim.sv   pump code from the three-count ring fit
// ----------------------------------------------------------------------------

// The counts at V_lo, V_mid and V_hi give f(u) = c_mid + B u + A u^2, with
// u = -1, 0, +1 at the three taps. At the lock count T the slope is
// S = sqrt(B^2 + 4 A (T - c_mid)), so no root needs to be found. The loop
// gain I_cp K_vco / N is nominal for 4 + code = 8 T / (15 S), and the code
// is chosen from q = (4 + code)^2 = 256 T^2 / (225 E), E = 4 S^2, by
// comparing q with m (m + 1). That rounds 4 + code in the log domain.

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

    localparam int SLOPE_WIDTH        = WIDTH + 1;
    localparam int CURVE_WIDTH        = WIDTH + 2;
    localparam int MULTIPLIER_WIDTH   = (WIDTH > 8) ? WIDTH + 1 : 9;
    localparam int MULTIPLICAND_WIDTH = 2 * WIDTH + 4;
    localparam int SUM_WIDTH          = 2 * WIDTH + 6;
    localparam int SQUARE_WIDTH       = 2 * $clog2(SCALE) + 6;
    localparam int QUOTIENT_WIDTH     = 12;

    localparam logic [SQUARE_WIDTH-1:0] SQUARE_LIMIT = '1;

    // q thresholds with four fractional bits
    localparam logic [11:0] Q_LOW    = 12'd178;   // (4 / 1.2)^2
    localparam logic [11:0] Q_HIGH   = 12'd3025;  // (11 / 0.8)^2
    localparam logic [11:0] Q_STEP_5 = 12'd320;   // 4 x 5
    localparam logic [11:0] Q_STEP_6 = 12'd480;
    localparam logic [11:0] Q_STEP_7 = 12'd672;
    localparam logic [11:0] Q_STEP_8 = 12'd896;
    localparam logic [11:0] Q_STEP_9 = 12'd1152;
    localparam logic [11:0] Q_STEP_A = 12'd1440;
    localparam logic [11:0] Q_STEP_B = 12'd1760;  // 10 x 11

    localparam logic [2:0] OP_SQUARE = 3'd0;
    localparam logic [2:0] OP_CURVE  = 3'd1;
    localparam logic [2:0] OP_OFFSET = 3'd2;
    localparam logic [2:0] OP_BEND   = 3'd3;
    localparam logic [2:0] OP_UPPER  = 3'd4;
    localparam logic [2:0] OP_LOWER  = 3'd5;
    localparam logic [2:0] OP_SCALE  = 3'd6;
    localparam logic [2:0] OP_DIVIDE = 3'd7;

    localparam logic [2:0] STATE_IDLE   = 3'd0;
    localparam logic [2:0] STATE_LOAD   = 3'd1;
    localparam logic [2:0] STATE_RUN    = 3'd2;
    localparam logic [2:0] STATE_STORE  = 3'd3;
    localparam logic [2:0] STATE_CHECK  = 3'd4;
    localparam logic [2:0] STATE_DIVIDE = 3'd5;

    // ---------------------------------------------------------------- fit terms
    logic [4:0]                    n_held;
    logic [WIDTH-1:0]              target;
    logic signed [SLOPE_WIDTH-1:0] slope;
    logic signed [CURVE_WIDTH-1:0] curve;
    logic signed [SLOPE_WIDTH-1:0] offset;

    assign target = WIDTH'(n_held) << $clog2(SCALE);
    assign slope  = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
    assign curve  = $signed({2'b0, count_high}) + $signed({2'b0, count_low})
                  - $signed({1'b0, count_middle, 1'b0});
    assign offset = $signed({1'b0, target}) - $signed({1'b0, count_middle});

    // ---------------------------------------------------------------- shared adder
    logic [2:0]                           state;
    logic [2:0]                           operation;
    logic signed [SUM_WIDTH-1:0]          accumulator;
    logic signed [MULTIPLICAND_WIDTH-1:0] multiplicand;
    logic signed [MULTIPLIER_WIDTH-1:0]   multiplier;
    logic                                 subtract;
    logic                                 last_bit;
    logic                                 negative;
    logic signed [SUM_WIDTH-1:0]          augend;
    logic signed [SUM_WIDTH-1:0]          addend;
    logic signed [SUM_WIDTH-1:0]          sum;

    // A multiplier of all ones is its own sign bit, worth minus one.
    assign last_bit = multiplier == '0 || multiplier == '1;
    assign negative = state == STATE_CHECK || state == STATE_DIVIDE
                   || (subtract ^ (state == STATE_RUN && multiplier == '1));
    assign augend   = (state == STATE_DIVIDE) ? accumulator <<< 1 : accumulator;
    assign addend   = SUM_WIDTH'(multiplicand);
    assign sum      = augend + (negative ? ~addend : addend) + SUM_WIDTH'(negative);

    // ---------------------------------------------------------------- code choice
    logic [QUOTIENT_WIDTH-1:0] quotient;
    logic [2:0]                code_next;

    assign code_next = {2'b0, quotient >= Q_STEP_5} + {2'b0, quotient >= Q_STEP_6}
                     + {2'b0, quotient >= Q_STEP_7} + {2'b0, quotient >= Q_STEP_8}
                     + {2'b0, quotient >= Q_STEP_9} + {2'b0, quotient >= Q_STEP_A}
                     + {2'b0, quotient >= Q_STEP_B};

    // ---------------------------------------------------------------- sequence
    logic [SQUARE_WIDTH-1:0] square;
    logic                    too_slow;
    logic [8:0]              n_square;
    logic [SUM_WIDTH-1:0]    remainder_start;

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

    // dividend 4096 N^2 SCALE^2, of which the low twelve bits are zero
    assign remainder_start = SUM_WIDTH'(n_square) << (2 * $clog2(SCALE));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= STATE_IDLE;
            operation    <= OP_SQUARE;
            n_held       <= 5'd15;
            accumulator  <= '0;
            multiplicand <= '0;
            multiplier   <= '0;
            subtract     <= 1'b0;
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
                    state <= STATE_RUN;
                    case (operation)
                        // E = (2B)^2 + 8 (2A) (T - c_mid)
                        OP_SQUARE: begin
                            accumulator  <= '0;
                            multiplicand <= MULTIPLICAND_WIDTH'(slope);
                            multiplier   <= MULTIPLIER_WIDTH'(slope);
                            subtract     <= 1'b0;
                        end
                        OP_CURVE: begin
                            multiplicand <= MULTIPLICAND_WIDTH'(curve) <<< 3;
                            multiplier   <= MULTIPLIER_WIDTH'(offset);
                            subtract     <= 1'b0;
                        end
                        // 50 (f(+-1.4) - T) = 50 (c_mid - T) + 49 (2A) +- 35 (2B),
                        // which places the lock voltage against 0.5 and 1.2 V
                        OP_OFFSET: begin
                            accumulator  <= '0;
                            multiplicand <= MULTIPLICAND_WIDTH'(offset);
                            multiplier   <= MULTIPLIER_WIDTH'(50);
                            subtract     <= 1'b1;
                        end
                        OP_BEND: begin
                            multiplicand <= MULTIPLICAND_WIDTH'(curve);
                            multiplier   <= MULTIPLIER_WIDTH'(49);
                            subtract     <= 1'b0;
                        end
                        OP_UPPER: begin
                            multiplicand <= MULTIPLICAND_WIDTH'(slope);
                            multiplier   <= MULTIPLIER_WIDTH'(35);
                            subtract     <= 1'b0;
                        end
                        OP_LOWER: begin
                            multiplicand <= MULTIPLICAND_WIDTH'(slope);
                            multiplier   <= MULTIPLIER_WIDTH'(70);
                            subtract     <= 1'b1;
                        end
                        // divisor 225 E
                        OP_SCALE: begin
                            accumulator  <= '0;
                            multiplicand <= $signed(MULTIPLICAND_WIDTH'(square));
                            multiplier   <= MULTIPLIER_WIDTH'(225);
                            subtract     <= 1'b0;
                        end
                        default: begin
                            state <= STATE_IDLE;
                        end
                    endcase
                end

                // shift and add, one multiplier bit a cycle
                STATE_RUN: begin
                    if (multiplier[0])
                        accumulator <= sum;
                    multiplicand <= multiplicand <<< 1;
                    multiplier   <= multiplier >>> 1;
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
                            if (accumulator > 0 && (operation == OP_CURVE || !slope[SLOPE_WIDTH-1]))
                                square <= (accumulator[SUM_WIDTH-1:SQUARE_WIDTH] != '0)
                                        ? SQUARE_LIMIT : SQUARE_WIDTH'(accumulator);
                            else if (operation == OP_SQUARE)
                                square <= '0;
                        end
                        OP_UPPER: too_slow <= accumulator < 0;
                        OP_LOWER: band_error <= too_slow || accumulator > 0;
                        OP_SCALE: begin
                            multiplicand <= MULTIPLICAND_WIDTH'(accumulator);
                            accumulator  <= $signed(remainder_start);
                            multiplier   <= MULTIPLIER_WIDTH'(QUOTIENT_WIDTH);
                            quotient     <= '0;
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

                // q of 256 or more saturates
                STATE_CHECK: begin
                    state <= STATE_DIVIDE;
                    if (!sum[SUM_WIDTH-1]) begin
                        quotient <= '1;
                        state    <= STATE_STORE;
                    end
                end

                // restoring division, one quotient bit a cycle
                STATE_DIVIDE: begin
                    quotient    <= {quotient[QUOTIENT_WIDTH-2:0], !sum[SUM_WIDTH-1]};
                    accumulator <= sum[SUM_WIDTH-1] ? augend : sum;
                    multiplier  <= multiplier - 1'b1;
                    if (multiplier == MULTIPLIER_WIDTH'(1))
                        state <= STATE_STORE;
                end

                default: ;
            endcase

            if (start) begin
                n_held    <= n_value;
                operation <= OP_SQUARE;
                state     <= STATE_LOAD;
            end
        end
    end

endmodule

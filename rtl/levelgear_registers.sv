// ----------------------------------------------------------------------------
// levelgear_registers.sv   control and status registers
// ----------------------------------------------------------------------------

module levelgear_registers (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    input  logic       lock,
    input  logic [1:0] gear,
    input  logic       busy,
    input  logic       band_error,
    input  logic       trim_error,

    output logic [4:0] n_value,
    output logic       n_written,
    output logic       fast_start,
    output logic       start_narrow,
    output logic [3:0] band,
    output logic       band_override,
    output logic [2:0] code,
    output logic       code_override
);

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_STATUS = 2'd1;
    localparam logic [1:0] ADDR_BAND   = 2'd2;
    localparam logic [1:0] ADDR_CODE   = 2'd3;

    localparam logic [4:0] N_MIN = 5'd12;
    localparam logic [4:0] N_MAX = 5'd18;

    logic n_rejected;
    logic n_valid;

    // Bit 5 is unused and must be zero, so no byte aliases into 12 to 18
    // through the five-bit field (44 is rejected, not taken as 12).
    assign n_valid = !wdata[5] && wdata[4:0] >= N_MIN && wdata[4:0] <= N_MAX;

    // ---------------------------------------------------------------- writes
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            n_value       <= 5'd15;
            n_written     <= 1'b0;
            n_rejected    <= 1'b0;
            fast_start    <= 1'b0;
            start_narrow  <= 1'b0;
            band          <= 4'd8;
            band_override <= 1'b0;
            code          <= 3'd4;
            code_override <= 1'b0;
        end else begin
            n_written <= 1'b0;

            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        if (n_valid) begin
                            n_value      <= wdata[4:0];
                            fast_start   <= wdata[6];
                            start_narrow <= wdata[7];
                            n_written    <= 1'b1;
                            n_rejected   <= 1'b0;
                        end else begin
                            n_rejected   <= 1'b1;
                        end
                    end
                    ADDR_BAND: begin
                        band          <= wdata[3:0];
                        band_override <= wdata[4];
                    end
                    ADDR_CODE: begin
                        code          <= wdata[2:0];
                        code_override <= wdata[3];
                    end
                    default: ;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------- reads
    always_comb begin
        case (addr)
            ADDR_CTRL:   rdata = {start_narrow, fast_start, 1'b0, n_value};
            ADDR_STATUS: rdata = {1'b0, n_rejected, trim_error, band_error, busy, gear, lock};
            ADDR_BAND:   rdata = {3'b0, band_override, band};
            default:     rdata = {4'b0, code_override, code};
        endcase
    end

endmodule

// ----------------------------------------------------------------------------
// levelgear_frequency_counter.sv   feedback edge count over a reference window
// ----------------------------------------------------------------------------

module levelgear_frequency_counter #(
    parameter int COUNT_CYCLES = 1024,
    parameter int WIDTH        = 12
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [7:0]       fb_count,
    output logic [WIDTH-1:0] count,
    output logic             done
);

    localparam int TIMER_WIDTH = $clog2(COUNT_CYCLES + 1);

    logic [7:0]             fb_last;
    logic [7:0]             advance;
    logic [WIDTH:0]         total;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   running;

    // The eight-bit count wraps every 256 edges, but it advances by only a
    // few edges per reference cycle, so the modulo difference is exact.
    assign advance = fb_count - fb_last;
    assign total   = {1'b0, count} + {{(WIDTH - 7){1'b0}}, advance};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fb_last <= 8'd0;
            count   <= '0;
            timer   <= '0;
            running <= 1'b0;
            done    <= 1'b0;
        end else begin
            done    <= 1'b0;
            fb_last <= fb_count;

            if (start) begin
                count   <= '0;
                timer   <= '0;
                running <= 1'b1;
            end else if (running) begin
                count <= total[WIDTH] ? '1 : total[WIDTH-1:0];
                timer <= timer + 1'b1;
                if (timer == TIMER_WIDTH'(COUNT_CYCLES - 1)) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end
            end
        end
    end

endmodule

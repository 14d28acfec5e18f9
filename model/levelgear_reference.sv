// ----------------------------------------------------------------------------
// levelgear_reference.sv   50 MHz reference with a phase step
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module levelgear_reference (
    output logic clk_ref
);

    localparam real HALF_PERIOD = 10000.0;

    real     step_pending = 0.0;
    realtime t_stepped    = -1.0;
    int      rising_edges = 0;

    // The step delays the next rising edge and every edge after it.
    task automatic step(input real delay_ps);
        step_pending = delay_ps;
    endtask

    initial begin : generator
        real t_next;
        bit  stepped;
        clk_ref = 1'b0;
        t_next  = HALF_PERIOD;
        forever begin
            stepped = 1'b0;
            if (!clk_ref && step_pending != 0.0) begin
                t_next       = t_next + step_pending;
                step_pending = 0.0;
                stepped      = 1'b1;
            end
            #(t_next - $realtime);
            clk_ref = !clk_ref;
            if (clk_ref) rising_edges++;
            if (stepped) t_stepped = $realtime;
            t_next = t_next + HALF_PERIOD;
        end
    end

endmodule

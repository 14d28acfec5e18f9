// ----------------------------------------------------------------------------
// levelgear_harness.sv   logic closed around the model, with run tasks
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module levelgear_harness;

    localparam logic [1:0] WIDE   = 2'd0;
    localparam logic [1:0] MIDDLE = 2'd1;
    localparam logic [1:0] NARROW = 2'd2;

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_STATUS = 2'd1;
    localparam logic [1:0] ADDR_BAND   = 2'd2;
    localparam logic [1:0] ADDR_CODE   = 2'd3;

    localparam real F_REFERENCE = 50.0e6;

    // ---------------------------------------------------------------- device and model
    logic       clk_ref;
    logic       clk_fb;
    logic       por_n = 1'b0;
    logic       rst_n = 1'b0;
    logic       win;
    logic       rise;
    logic       seq;
    logic       we    = 1'b0;
    logic [1:0] addr  = ADDR_STATUS;
    logic [7:0] wdata = 8'd0;
    logic [7:0] rdata;
    logic       both_edges;
    logic       narrow;
    logic       enable;
    logic [2:0] code;
    logic [3:0] band;
    logic [4:0] p;
    logic [1:0] preset;
    logic       preset_en;
    logic       lock;
    logic [1:0] gear;

    levelgear_reference reference (.clk_ref(clk_ref));

    levelgear_logic dut (.*);

    levelgear_model model (
        .clk_ref    (clk_ref),
        .both_edges (both_edges),
        .narrow     (narrow),
        .enable     (enable),
        .code       (code),
        .band       (band),
        .p          (p),
        .preset     (preset),
        .preset_en  (preset_en),
        .clk_fb     (clk_fb),
        .win        (win),
        .rise       (rise),
        .seq        (seq)
    );

    levelgear_monitor monitor (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .enable     (enable),
        .both_edges (both_edges),
        .win        (win),
        .seq        (seq),
        .lock       (lock),
        .gear       (gear)
    );

    // ---------------------------------------------------------------- register access
    realtime t_written;

    task automatic write_register(input logic [1:0] address, input logic [7:0] value);
        @(negedge clk_ref);
        we    = 1'b1;
        addr  = address;
        wdata = value;
        @(posedge clk_ref);
        t_written = $realtime;
        @(negedge clk_ref);
        we    = 1'b0;
        wdata = 8'd0;
        addr  = ADDR_STATUS;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [7:0] value);
        @(negedge clk_ref);
        addr = address;
        #1000;
        value = rdata;
        addr  = ADDR_STATUS;
    endtask

    task automatic wait_ref(input int cycles);
        repeat (cycles) @(posedge clk_ref);
    endtask

    // ---------------------------------------------------------------- start
    realtime t_release;

    function automatic int unknown_outputs();
        logic [32:0] outputs;
        int count;
        outputs = {rdata, both_edges, narrow, enable, code, band, p, preset, preset_en, lock, gear};
        count = 0;
        for (int i = 0; i < 33; i++)
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    // Power-on reset, registers written under rst_n, then the release. A
    // start voltage at or above zero sets both capacitors, and the first
    // feedback edge is then placed start_error_ps after a rising reference
    // edge. A negative start voltage leaves the model as it is.
    task automatic start(input logic [7:0] ctrl, input int band_value, input int code_value,
                         input real start_voltage, input real start_error_ps);
        model.fb_stopped    = 1'b0;
        model.fb_keep       = 1;
        model.fb_late_count = 0;
        monitor.narrow_start = ctrl[7];
        por_n = 1'b0;
        rst_n = 1'b0;
        wait_ref(8);
        por_n = 1'b1;
        wait_ref(4);
        if (band_value >= 0) write_register(ADDR_BAND, 8'h10 | band_value[3:0]);
        else                 write_register(ADDR_BAND, 8'h08);
        if (code_value >= 0) write_register(ADDR_CODE, 8'h08 | code_value[2:0]);
        else                 write_register(ADDR_CODE, 8'h04);
        write_register(ADDR_CTRL, ctrl);
        wait_ref(8);

        @(negedge clk_ref);
        if (start_voltage >= 0.0) begin
            model.restart_state(start_voltage, start_voltage);
            model.place_feedback($realtime + 10000.0 + start_error_ps);
        end
        rst_n     = 1'b1;
        t_release = $realtime;
    endtask

    // ---------------------------------------------------------------- waits
    // Each wait is bounded in reference cycles and returns the time taken in
    // microseconds, or -1.
    task automatic wait_lock(input int cycles, input realtime t_from, output real us);
        us = -1.0;
        for (int i = 0; i < cycles && us < 0.0; i++) begin
            @(posedge clk_ref);
            if (lock === 1'b1) us = ($realtime - t_from) * 1.0e-6;
        end
    endtask

    task automatic wait_unlock(input int cycles, output bit dropped);
        dropped = 1'b0;
        for (int i = 0; i < cycles && !dropped; i++) begin
            @(posedge clk_ref);
            dropped = lock !== 1'b1;
        end
    endtask

    task automatic wait_gear(input logic [1:0] target, input int cycles, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < cycles && !reached; i++) begin
            @(posedge clk_ref);
            reached = gear === target && enable === 1'b1;
        end
    endtask

    // ---------------------------------------------------------------- measurements
    real vlock;
    real kvco;
    real current;
    real ratio_to_nominal;
    bit  band_error;
    bit  trim_error;

    // the loop's gain at the present band, code and C1 voltage
    task automatic measure_gain(input int n);
        logic [7:0] status;
        vlock   = model.vc1_now();
        kvco    = model.ring_slope(band, vlock);
        current = (model.i_up_wide[code] + model.i_dn_wide[code]) / 2.0;
        ratio_to_nominal = monitor.gain_ratio(current, kvco, n);
        read_register(ADDR_STATUS, status);
        band_error = status[4];
        trim_error = status[5];
    endtask

    function automatic real target_voltage(input int b, input int n);
        return model.lock_voltage(b, n * F_REFERENCE);
    endfunction

endmodule

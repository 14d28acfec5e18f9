// ----------------------------------------------------------------------------
// model_check.sv   known answers of the model's ring, divider and filter
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_check;

    logic       clk_ref;
    logic       clk_fb;
    logic       win;
    logic       rise;
    logic       seq;
    logic       narrow    = 1'b0;
    logic       enable    = 1'b0;
    logic       preset_en = 1'b1;
    logic [3:0] band      = 4'd3;
    logic [4:0] p         = 5'd16;

    levelgear_reference reference (.clk_ref(clk_ref));

    levelgear_model model (
        .clk_ref    (clk_ref),
        .both_edges (1'b0),
        .narrow     (narrow),
        .enable     (enable),
        .code       (3'd0),
        .band       (band),
        .p          (p),
        .preset     (2'd0),
        .preset_en  (preset_en),
        .clk_fb     (clk_fb),
        .win        (win),
        .rise       (rise),
        .seq        (seq)
    );

    localparam real STEP_PS = 20000.0;

    string   params;
    realtime t_first;

    // With clk_fb stopped the PFD holds UP from the next rising reference
    // edge. The preset is released once UP is high alone, so the pump then
    // drives a constant current into the filter from the lowest tap.
    task automatic pump_into_filter(input logic gear_narrow, input string name);
        preset_en = 1'b1;
        narrow    = gear_narrow;
        enable    = 1'b1;
        model.fb_stopped = 1'b1;
        repeat (3) @(posedge clk_ref);
        #1000;
        if (!(model.up === 1'b1 && model.dn === 1'b0)) $fatal(1, "UP is not held alone");
        preset_en = 1'b0;
        t_first = $realtime;
        #(STEP_PS);
        $display("%s_vctrl_v = %0.9f", name, model.vctrl_now());
        $display("%s_c1_v = %0.9f", name, model.vc1_now());
        enable = 1'b0;
        model.fb_stopped = 1'b0;
    endtask

    // One feedback edge placed offset_ps after a rising reference edge,
    // with the ring held at a preset close to 16 x 50 MHz.
    task automatic compare_at(input real offset_ps, input string name);
        @(negedge clk_ref);
        model.place_feedback($realtime + 10000.0 + offset_ps);
        @(posedge clk_fb);
        #4000;
        $display("%s_error_ps = %0.3f", name, model.compare_error);
        $display("%s_win = %0d", name, win);
        $display("%s_rise = %0d", name, rise);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is required");
        model.load_parameters(params);

        // ---------------------------------------------------------------- divider period
        repeat (20) @(posedge clk_fb);
        t_first = $realtime;
        repeat (10) @(posedge clk_fb);
        $display("fb_period_ps = %0.4f", ($realtime - t_first) / 10.0);

        // ---------------------------------------------------------------- phase detector and window
        compare_at(-2000.0, "leading");
        compare_at(2000.0, "lagging");
        compare_at(3000.0, "outside");

        // ---------------------------------------------------------------- filter step
        pump_into_filter(1'b0, "wide");
        pump_into_filter(1'b1, "narrow");
        $finish;
    end

endmodule

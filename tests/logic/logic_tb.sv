// ----------------------------------------------------------------------------
// logic_tb.sv   self-checking testbench of the levelgear logic
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module logic_tb;

    localparam real REF_PERIOD = 20000.0;
    localparam real WINDOW     = 2500.0;
    localparam real RESULT_LAG = 3500.0;

    // Start-up from reset without a band step is seven counts, each after
    // a settling wait, then the trim and the final preset.
    localparam int CALIBRATION_MIN   = 7 * (100 + 1024) + 100;
    localparam int CALIBRATION_MAX   = CALIBRATION_MIN + 250;
    localparam int CALIBRATION_LIMIT = 4 * CALIBRATION_MAX;

    localparam logic [1:0] WIDE   = 2'd0;
    localparam logic [1:0] MIDDLE = 2'd1;
    localparam logic [1:0] NARROW = 2'd2;

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_STATUS = 2'd1;
    localparam logic [1:0] ADDR_BAND   = 2'd2;
    localparam logic [1:0] ADDR_CODE   = 2'd3;

    // ---------------------------------------------------------------- device
    logic       clk_ref = 1'b0;
    logic       clk_fb  = 1'b0;
    logic       por_n   = 1'b0;
    logic       rst_n   = 1'b0;
    logic       win     = 1'b0;
    logic       rise    = 1'b0;
    logic       seq     = 1'b0;
    logic       we      = 1'b0;
    logic [1:0] addr    = 2'd0;
    logic [7:0] wdata   = 8'd0;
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

    levelgear_logic dut (.*);

    always #(REF_PERIOD / 2.0) clk_ref = !clk_ref;

    // ---------------------------------------------------------------- bookkeeping
    int  passed;
    int  failed;
    int  reset_unknowns;
    int  run_unknowns;
    bit  case_ok;
    string case_name;

    task automatic begin_case(input string name);
        case_name = name;
        case_ok   = 1'b1;
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            case_ok = 1'b0;
            $display("  FAIL %s: %s at %0t ps", case_name, what, $time);
        end
    endtask

    task automatic end_case();
        if (case_ok) passed++;
        else         failed++;
        $display("%s %s", case_ok ? "pass" : "FAIL", case_name);
    endtask

    // ---------------------------------------------------------------- ring
    // f = f0 / step^band x (1 + a x + b x^2), x = vctrl - V_mid. While the
    // filter is preset, vctrl settles to the tap with a 300 ns time constant.
    localparam real V_MIDDLE   = 0.85;
    localparam real SETTLE_TAU = 300000.0;

    real ring_f0      = 1300.0e6;
    real ring_step    = 1.08;
    real ring_a       = 0.3;
    real ring_b       = 0.0;
    bit  ring_limited = 1'b0;
    real vctrl        = V_MIDDLE;
    real vctrl_time   = 0.0;
    int  target_n     = 15;

    function automatic real ring_frequency(input int band_value, input real v);
        real x;
        x = v - V_MIDDLE;
        return ring_f0 / (ring_step ** band_value) * (1.0 + ring_a * x + ring_b * x * x);
    endfunction

    function automatic real tap_voltage(input logic [1:0] tap);
        case (tap)
            2'd0:    return 0.6;
            2'd2:    return 1.1;
            default: return V_MIDDLE;
        endcase
    endfunction

    // ---------------------------------------------------------------- feedback clock and window detector
    // With the pump on, the ring runs at exactly N times the reference, the
    // divider takes p 1 ns after each edge, and the loop halves the phase
    // error of the edge train at every comparison. A limited ring that cannot
    // reach N in its band sits at the end of the control window instead, and
    // the loop no longer pulls it. With the pump off and the filter preset,
    // the ring follows its band and the settling tap voltage.
    real vco_period   = REF_PERIOD / 15.0;
    real rate         = 1.0;
    real edge_offset  = 0.0;
    real phase_step   = 0.0;
    int  offset_edges = 0;
    bit  fb_stopped   = 1'b0;
    bit  frozen       = 1'b0;
    real pull_gain    = 0.5;

    bit  log_ratios   = 1'b0;
    int  ratio_count  = 0;
    int  ratio_log[0:255];

    bit  seq_value    = 1'b0;
    bit  both_held    = 1'b1;

    bit  watch_middle = 1'b0;
    bit  first_middle_seen;
    bit  first_middle_win;
    real first_middle_error;

    // nearest reference edge of the kinds the PFD compares
    task automatic compare(input real t, input bit both, output real error,
                           output bit in_window, output bit rising);
        real spacing;
        real origin;
        int  k;
        spacing   = both ? REF_PERIOD / 2.0 : REF_PERIOD;
        origin    = both ? 0.0 : REF_PERIOD / 2.0;
        k         = $rtoi($floor((t - origin) / spacing + 0.5));
        error     = t - (origin + k * spacing);
        in_window = error < WINDOW && error > -WINDOW;
        rising    = both ? (k % 2 != 0) : 1'b1;
    endtask

    initial begin : feedback_model
        real t_base;
        real t_edge;
        real error;
        real base_error;
        real correction;
        real f_target;
        bit  pull;
        bit  in_window;
        bit  rising;
        bit  base_window;
        bit  base_rising;
        int  ratio;

        t_base = 3000.0;
        forever begin
            if (fb_stopped) begin
                wait (!fb_stopped);
                t_base = $realtime + 1000.0;
            end

            t_base     = t_base + phase_step;
            phase_step = 0.0;
            t_edge     = t_base;
            if (offset_edges > 0) begin
                t_edge = t_base + edge_offset;
                offset_edges--;
            end
            if (t_edge > $realtime)
                #(t_edge - $realtime);
            clk_fb = 1'b1;

            // comparison of this edge, reported 3.5 ns later
            compare(t_edge, both_held, error, in_window, rising);
            compare(t_base, both_held, base_error, base_window, base_rising);
            if (watch_middle && !both_held && !first_middle_seen) begin
                first_middle_seen  = 1'b1;
                first_middle_win   = in_window;
                first_middle_error = error;
            end
            if (!frozen) begin
                seq_value = !seq_value;
                win  <= #(RESULT_LAG) in_window;
                rise <= #(RESULT_LAG) rising;
                seq  <= #(RESULT_LAG) seq_value;
            end

            #1000;
            ratio     = p;
            both_held = both_edges;
            if (log_ratios && ratio_count < 256) begin
                ratio_log[ratio_count] = ratio;
                ratio_count++;
            end
            #1000;
            clk_fb = 1'b0;

            pull = enable && !frozen;
            if (enable) begin
                f_target = target_n * 1.0e12 / REF_PERIOD;
                if (ring_limited && f_target > ring_frequency(band, 1.2)) begin
                    vco_period = 1.0e12 / ring_frequency(band, 1.2);
                    pull       = 1'b0;
                end else if (ring_limited && f_target < ring_frequency(band, 0.5)) begin
                    vco_period = 1.0e12 / ring_frequency(band, 0.5);
                    pull       = 1'b0;
                end else begin
                    vco_period = REF_PERIOD / target_n;
                end
            end else if (preset_en) begin
                vctrl = tap_voltage(preset)
                      + (vctrl - tap_voltage(preset)) * $exp(-($realtime - vctrl_time) / SETTLE_TAU);
                vco_period = 1.0e12 / ring_frequency(band, vctrl);
            end
            vctrl_time = $realtime;

            correction = pull ? -pull_gain * base_error : 0.0;
            t_base = t_base + ratio * vco_period * rate + correction;
        end
    end

    // ---------------------------------------------------------------- gear scoreboard
    // Reference count of the gear rules, fed with the results as the logic
    // samples them. Every gear or lock change is checked against it.
    int  score_errors = 0;
    int  score_run    = 0;
    int  score_misses = 0;
    bit  score_seq    = 1'b0;
    bit  score_rise;
    bit  score_new;
    bit  score_win;
    logic [1:0] gear_before;
    logic       lock_before;
    logic       held_before;

    always @(posedge clk_fb) begin
        score_new   = seq != score_seq;
        score_win   = win;
        score_rise  = rise;
        score_seq   = seq;
        gear_before = dut.fb_gear;
        lock_before = dut.fb_lock;
        held_before = dut.fb_hold || dut.fb_n_update;
        #500;
        if (held_before || !dut.fb_por_n) begin
            score_run    = 0;
            score_misses = 0;
        end else begin
            if (score_new && score_win) begin
                score_misses = 0;
                if (score_run < 16) score_run++;
            end
            if (score_new && !score_win) begin
                score_run = 0;
                if (gear_before != WIDE) score_misses++;
            end

            if (dut.fb_gear != gear_before) begin
                if (gear_before == WIDE && dut.fb_gear == MIDDLE) begin
                    if (!(score_new && score_win && !score_rise && score_run == 16)) begin
                        score_errors++;
                        $display("  scoreboard: wide to middle with run %0d rise %0b at %0t ps", score_run, score_rise, $time);
                    end
                end else if (gear_before == MIDDLE && dut.fb_gear == NARROW) begin
                    if (score_run != 16) begin
                        score_errors++;
                        $display("  scoreboard: middle to narrow with run %0d at %0t ps", score_run, $time);
                    end
                end else if (dut.fb_gear == WIDE) begin
                    if (score_misses != 4) begin
                        score_errors++;
                        $display("  scoreboard: return to wide after %0d misses at %0t ps", score_misses, $time);
                    end
                end else begin
                    score_errors++;
                    $display("  scoreboard: gear %0d to %0d at %0t ps", gear_before, dut.fb_gear, $time);
                end
                score_run    = 0;
                score_misses = (dut.fb_gear == WIDE) ? 0 : score_misses;
            end

            if (dut.fb_lock && !lock_before && !(dut.fb_gear == NARROW && score_run == 16)) begin
                score_errors++;
                $display("  scoreboard: lock with run %0d in gear %0d at %0t ps", score_run, dut.fb_gear, $time);
            end
        end
    end

    // transfers of N to the feedback domain
    int n_transfers = 0;

    always @(dut.n_req) n_transfers++;

    // lock only in the narrow gear
    int lock_errors = 0;

    always @(posedge clk_ref) begin
        if (lock === 1'b1 && gear !== NARROW) begin
            lock_errors++;
            $display("  lock asserted in gear %0d at %0t ps", gear, $time);
        end
    end

    // pump and filter controls move only at falling reference edges
    int idle_errors = 0;

    always @(narrow or enable or code) begin
        if (dut.ref_reset_n && dut.ref_por_n && clk_ref !== 1'b0) begin
            idle_errors++;
            $display("  pump control changed with the reference high at %0t ps", $time);
        end
    end

    // Every count must follow a full settling wait after the last band or
    // preset change, and run at ratio 16 with band and preset held.
    localparam logic [2:0] SEQUENCER_COUNT = 3'd2;

    int          ref_cycle     = 0;
    int          last_change   = 0;
    int          count_starts  = 0;
    int          settle_errors = 0;
    int          ratio_errors  = 0;
    logic [3:0]  band_seen     = 4'd0;
    logic [2:0]  preset_seen   = 3'd0;

    always @(posedge clk_ref) begin
        ref_cycle++;
        if (band !== band_seen || {preset_en, preset} !== preset_seen) begin
            if (dut.sequencer.state == SEQUENCER_COUNT) begin
                settle_errors++;
                $display("  band or preset changed during a count at %0t ps", $time);
            end
            last_change = ref_cycle;
            band_seen   = band;
            preset_seen = {preset_en, preset};
        end
        if (dut.sequencer.count_start === 1'b1) begin
            count_starts++;
            if (ref_cycle - last_change < 100 || !preset_en || enable) begin
                settle_errors++;
                $display("  count started %0d cycles after a change at %0t ps", ref_cycle - last_change, $time);
            end
        end
        if (dut.sequencer.state == SEQUENCER_COUNT && !fb_stopped && p !== 5'd16) begin
            ratio_errors++;
            $display("  ratio %0d during a count at %0t ps", p, $time);
        end
    end

    // ---------------------------------------------------------------- unknown outputs
    bit watch_unknowns = 1'b0;

    function automatic int unknown_bits();
        logic [32:0] outputs;
        int count;
        outputs = {rdata, both_edges, narrow, enable, code, band, p, preset, preset_en, lock, gear};
        count = 0;
        for (int i = 0; i < 33; i++)
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    always @(negedge clk_ref) begin
        if (watch_unknowns && unknown_bits() != 0) begin
            run_unknowns++;
            $display("  unknown output at %0t ps", $time);
        end
    end

    // ---------------------------------------------------------------- register access
    task automatic write_register(input logic [1:0] address, input logic [7:0] value);
        @(negedge clk_ref);
        we    = 1'b1;
        addr  = address;
        wdata = value;
        @(negedge clk_ref);
        we    = 1'b0;
        wdata = 8'd0;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [7:0] value);
        @(negedge clk_ref);
        addr = address;
        #1000;
        value = rdata;
    endtask

    task automatic wait_ref(input int cycles);
        repeat (cycles) @(posedge clk_ref);
    endtask

    // ---------------------------------------------------------------- sequencing helpers
    task automatic set_n(input int n);
        target_n   = n;
        vco_period = REF_PERIOD / n;
    endtask

    task automatic set_ring(input real f0, input real step, input real a, input real b,
                            input bit limited);
        ring_f0      = f0;
        ring_step    = step;
        ring_a       = a;
        ring_b       = b;
        ring_limited = limited;
    endtask

    task automatic clear_faults();
        rate         = 1.0;
        offset_edges = 0;
        frozen       = 1'b0;
        fb_stopped   = 1'b0;
    endtask

    // por_n and rst_n low, registers written under rst_n, then rst_n released
    task automatic restart_device(input logic [7:0] ctrl, input logic [7:0] band_value,
                                  input logic [7:0] code_value);
        clear_faults();
        por_n = 1'b0;
        rst_n = 1'b0;
        wait_ref(4);
        por_n = 1'b1;
        wait_ref(4);
        write_register(ADDR_BAND, band_value);
        write_register(ADDR_CODE, code_value);
        write_register(ADDR_CTRL, ctrl);
        set_n(ctrl[4:0]);
        wait_ref(8);
        @(negedge clk_ref);
        rst_n = 1'b1;
    endtask

    task automatic wait_fb_gear(input logic [1:0] target, input int cycles, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < cycles && !reached; i++) begin
            @(posedge clk_ref);
            reached = dut.fb_gear == target && !dut.fb_hold;
        end
    endtask

    task automatic wait_lock(input int cycles, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < cycles && !reached; i++) begin
            @(posedge clk_ref);
            reached = lock === 1'b1;
        end
    endtask

    task automatic wait_restart(input int cycles, output int waited);
        waited = -1;
        for (int i = 0; i < cycles && waited < 0; i++) begin
            @(posedge clk_ref);
            if (preset_en === 1'b1) waited = i + 1;
        end
    endtask

    task automatic wait_closed(input int cycles, output int waited);
        waited = -1;
        for (int i = 0; i < cycles && waited < 0; i++) begin
            @(posedge clk_ref);
            if (enable === 1'b1) waited = i + 1;
        end
    endtask

    // ---------------------------------------------------------------- cases
    logic [7:0] value;
    bit         reached;
    int         waited;
    int         minimum;
    int         maximum;
    int         total;

    task automatic case_reset();
        int unknowns;
        begin_case("reset leaves no output unknown");
        unknowns = 0;
        por_n = 1'b0;
        rst_n = 1'b0;
        wait_ref(3);
        for (int a = 0; a < 4; a++) begin
            read_register(a[1:0], value);
            unknowns += unknown_bits();
        end
        por_n = 1'b1;
        wait_ref(4);
        for (int a = 0; a < 4; a++) begin
            read_register(a[1:0], value);
            unknowns += unknown_bits();
        end
        rst_n = 1'b1;
        wait_ref(8);
        for (int a = 0; a < 4; a++) begin
            read_register(a[1:0], value);
            unknowns += unknown_bits();
        end
        reset_unknowns = unknowns;
        check(unknowns == 0, $sformatf("%0d unknown output bits", unknowns));
        watch_unknowns = 1'b1;
        end_case();
    endtask

    task automatic case_defaults();
        begin_case("register reset values");
        read_register(ADDR_CTRL, value);
        check(value == 8'h0f, $sformatf("CTRL %02h", value));
        read_register(ADDR_BAND, value);
        check(value == 8'h08, $sformatf("BAND %02h", value));
        read_register(ADDR_CODE, value);
        check(value == 8'h04, $sformatf("CODE %02h", value));
        check(band == 4'd8 && code == 3'd4, "band and code outputs");
        end_case();
    endtask

    task automatic write_n_expect(input logic [7:0] written, input logic [7:0] expected_ctrl,
                                  input bit rejected);
        write_register(ADDR_CTRL, written);
        read_register(ADDR_CTRL, value);
        check(value == expected_ctrl, $sformatf("write %0d reads CTRL %02h", written, value));
        read_register(ADDR_STATUS, value);
        check(value[6] == rejected, $sformatf("write %0d n_rejected %0b", written, value[6]));
    endtask

    task automatic case_range_check();
        begin_case("N write range check");
        write_n_expect(8'd11,  8'h0f, 1'b1);
        write_n_expect(8'd12,  8'h0c, 1'b0);
        write_n_expect(8'd19,  8'h0c, 1'b1);
        write_n_expect(8'd18,  8'h12, 1'b0);
        // 44 and 236 alias to 12 in five bits
        write_n_expect(8'd44,  8'h12, 1'b1);
        write_n_expect(8'd236, 8'h12, 1'b1);
        // 140 is start_narrow with N = 12
        write_n_expect(8'd140, 8'h8c, 1'b0);
        write_n_expect(8'd15,  8'h0f, 1'b0);
        end_case();
    endtask

    task automatic case_normal_start();
        begin_case("calibration, then wide gear");
        restart_device(8'd15, 8'd8, 8'd4);
        wait_ref(4);
        check(preset_en && preset == 2'd1 && !enable, "preset during start");
        read_register(ADDR_STATUS, value);
        check(value[3], "busy while preset");
        wait_closed(CALIBRATION_LIMIT, waited);
        $display("  loop closed %0d reference cycles after the release, band %0d code %0d", waited, band, code);
        check(waited >= CALIBRATION_MIN && waited <= CALIBRATION_MAX,
              $sformatf("loop closed after %0d cycles", waited));
        wait_ref(1);
        check(!preset_en && enable && gear == WIDE && both_edges, "wide gear after close");
        read_register(ADDR_STATUS, value);
        check(!value[3], "busy low once closed");
        end_case();
    endtask

    task automatic case_fast_start(input int n);
        bit      reached_middle;
        bit      reached_narrow;
        begin_case($sformatf("fast_start to lock at N = %0d", n));
        restart_device(8'h40 | n[7:0], 8'h15, 8'h0e);
        wait_closed(40, waited);
        check(waited > 0 && waited <= 20, $sformatf("closed after %0d cycles", waited));
        $display("  loop closed %0d reference cycles after the release", waited);
        check(!preset_en && band == 4'd5 && code == 3'd6, "controls after fast start");
        wait_fb_gear(MIDDLE, 200, reached_middle);
        check(reached_middle, "middle gear");
        @(posedge clk_fb);
        #1500;
        check(p == n && !both_edges, $sformatf("middle gear p %0d both_edges %0b", p, both_edges));
        wait_fb_gear(NARROW, 200, reached_narrow);
        check(reached_narrow, "narrow gear");
        wait_ref(6);
        check(narrow && enable && gear == NARROW, "narrow pins");
        wait_lock(200, reached);
        check(reached, "lock");
        read_register(ADDR_STATUS, value);
        check(value[2:0] == 3'b101, $sformatf("STATUS %02h", value));
        end_case();
    endtask

    task automatic case_rule_one(input int n, input real start_offset);
        begin_case($sformatf("first middle comparison in window at N = %0d, start %0.0f ps", n, start_offset));
        restart_device(8'h40 | n[7:0], 8'h18, 8'h0c);
        phase_step = start_offset;
        watch_middle      = 1'b1;
        first_middle_seen = 1'b0;
        wait_fb_gear(MIDDLE, 300, reached);
        check(reached, "middle gear");
        wait_ref(3);
        check(first_middle_seen && first_middle_win,
              $sformatf("first middle comparison error %0.0f ps", first_middle_error));
        watch_middle = 1'b0;
        end_case();
    endtask

    task automatic case_one_miss();
        int results;
        begin_case("one miss restarts the count");
        restart_device(8'h4f, 8'h18, 8'h0c);
        wait_fb_gear(MIDDLE, 300, reached);
        check(reached, "middle gear");
        repeat (10) @(posedge clk_fb);
        #500;
        edge_offset  = 4000.0;
        offset_edges = 1;
        results = 0;
        // one edge to make the miss, one to sample it, then count
        repeat (2) @(posedge clk_fb);
        while (dut.fb_gear == MIDDLE && results < 40) begin
            @(posedge clk_fb);
            #500;
            results++;
        end
        check(dut.fb_gear == NARROW && results == 16,
              $sformatf("narrow gear after %0d results past the miss", results));
        end_case();
    endtask

    task automatic case_four_misses();
        begin_case("three misses keep lock, four return to wide");
        restart_device(8'h4f, 8'h18, 8'h0c);
        wait_lock(300, reached);
        check(reached, "lock");
        @(posedge clk_fb);
        #500;
        edge_offset  = 4000.0;
        offset_edges = 3;
        repeat (8) @(posedge clk_fb);
        wait_ref(4);
        check(dut.fb_gear == NARROW && lock, "narrow and lock after three misses");
        @(posedge clk_fb);
        #500;
        offset_edges = 4;
        waited = 0;
        while (dut.fb_gear == NARROW && waited < 10) begin
            @(posedge clk_fb);
            #500;
            waited++;
        end
        check(dut.fb_gear == WIDE && waited == 5, $sformatf("wide gear %0d edges after the first miss", waited));
        check(both_edges && p == 5'd7, $sformatf("wide gear p %0d both_edges %0b", p, both_edges));
        wait_ref(6);
        check(!lock && gear == WIDE && !narrow, "lock dropped");
        wait_lock(300, reached);
        check(reached, "relock");
        end_case();
    endtask

    task automatic case_mash(input int n, input int low, input int high, input real mean);
        real sum;
        begin_case($sformatf("wide-gear ratios at N = %0d", n));
        restart_device(n[7:0], 8'd8, 8'd4);
        wait_closed(CALIBRATION_LIMIT, waited);
        // keep every comparison out of the window
        edge_offset  = 5000.0;
        offset_edges = 100000;
        repeat (20) @(posedge clk_fb);
        ratio_count = 0;
        log_ratios  = 1'b1;
        wait (ratio_count == 64);
        log_ratios  = 1'b0;
        minimum = 99;
        maximum = 0;
        sum     = 0.0;
        for (int i = 0; i < 64; i++) begin
            if (ratio_log[i] < minimum) minimum = ratio_log[i];
            if (ratio_log[i] > maximum) maximum = ratio_log[i];
            sum += ratio_log[i];
        end
        check(minimum == low && maximum == high,
              $sformatf("ratios %0d to %0d", minimum, maximum));
        check(sum / 64.0 == mean, $sformatf("mean ratio %0.3f", sum / 64.0));
        offset_edges = 0;
        end_case();
    endtask

    task automatic case_start_narrow();
        bit other_ratio;
        bit wide_seen;
        begin_case("start_narrow starts in the narrow gear");
        restart_device(8'hd1, 8'h18, 8'h0c);
        other_ratio = 1'b0;
        log_ratios  = 1'b1;
        ratio_count = 0;
        wide_seen   = !narrow;
        waited      = -1;
        for (int i = 0; i < 40 && waited < 0; i++) begin
            @(negedge clk_ref);
            #1000;
            if (!narrow) wide_seen = 1'b1;
            if (enable) waited = i + 1;
        end
        check(waited > 0 && waited <= 20, $sformatf("closed after %0d cycles", waited));
        check(!wide_seen, "narrow held from the release of reset");
        $display("  loop closed %0d reference cycles after the release", waited);
        wait_ref(2);
        check(narrow && enable && !preset_en && gear == NARROW && !both_edges, "narrow gear with the pump on");
        wait_lock(100, reached);
        check(reached, "lock");
        log_ratios = 1'b0;
        for (int i = 0; i < ratio_count; i++)
            if (ratio_log[i] != 17) other_ratio = 1'b1;
        check(!other_ratio, "ratio N from the release of reset");
        end_case();
    endtask

    task automatic case_supervisor(input string fault, input real fault_rate, input bit stop);
        begin_case($sformatf("supervisor restarts on clk_fb %s", fault));
        restart_device(8'h4f, 8'h18, 8'h0c);
        wait_lock(300, reached);
        check(reached, "lock before the fault");

        // The detector is frozen, so the gear controller cannot see the
        // fault and only the supervisor can catch it.
        @(posedge clk_fb);
        #3000;
        frozen = 1'b1;
        if (stop) fb_stopped = 1'b1;
        else      rate = fault_rate;
        wait_restart(100, waited);
        check(waited > 0 && waited <= 48, $sformatf("restart after %0d cycles", waited));
        total = n_transfers;
        wait_ref(2);
        check(!lock && !enable && !narrow, "lock, enable and narrow dropped");

        // a new N while the fault lasts
        write_register(ADDR_CTRL, 8'd13);
        set_n(13);
        wait_ref(20);
        clear_faults();
        wait_closed(400, waited);
        check(waited > 0, "closed again");
        check(n_transfers - total == 2, $sformatf("%0d transfers of N, the resend and the write", n_transfers - total));
        check(gear == WIDE, "wide gear after the restart");
        wait_lock(400, reached);
        check(reached, "lock after recovery");
        #1500;
        check(p == 5'd13, $sformatf("p %0d after recovery", p));
        end_case();
    endtask

    task automatic case_wide_timeout();
        begin_case("20 us in the wide gear restarts");
        restart_device(8'd15, 8'd8, 8'd4);
        wait_closed(CALIBRATION_LIMIT, waited);
        edge_offset  = 5000.0;
        offset_edges = 100000;
        wait_restart(1100, waited);
        check(waited >= 995 && waited <= 1010, $sformatf("restart after %0d cycles", waited));
        offset_edges = 0;
        total = n_transfers;
        wait_closed(CALIBRATION_LIMIT, waited);
        check(n_transfers - total == 1, $sformatf("%0d transfers of N before the close", n_transfers - total));
        check(waited >= CALIBRATION_MIN && waited <= CALIBRATION_MAX,
              $sformatf("full calibration after the restart, %0d cycles", waited));
        end_case();
    endtask

    task automatic case_n_write();
        begin_case("a write of N returns to the wide gear");
        restart_device(8'h4f, 8'h18, 8'h0c);
        wait_lock(300, reached);
        check(reached, "lock");

        // rejected writes leave the loop alone
        write_register(ADDR_CTRL, 8'd19);
        wait_ref(10);
        check(lock && gear == NARROW, "lock kept after a rejected write");

        write_register(ADDR_CTRL, 8'd16);
        set_n(16);
        wait_ref(1);
        #1000;
        check(!lock, "lock dropped at the write");
        wait_fb_gear(WIDE, 20, reached);
        check(reached, "wide gear");
        @(posedge clk_fb);
        #1500;
        check(both_edges && (p == 5'd8), $sformatf("wide gear p %0d", p));
        wait_ref(6);
        check(!lock && gear == WIDE && !narrow && enable, "pins in the wide gear");
        wait_lock(400, reached);
        check(reached, "relock at N = 16");
        #1500;
        check(p == 5'd16, $sformatf("p %0d", p));
        end_case();
    endtask

    // N writes and misses land at every phase of the supervisor's window
    task automatic case_no_false_restart();
        int restarts;
        begin_case("gear changes at every phase of the supervisor window");
        restart_device(8'h4f, 8'h18, 8'h0c);
        restarts = 0;
        for (int k = 0; k < 32; k++) begin
            wait_lock(400, reached);
            check(reached, $sformatf("lock before step %0d", k));
            wait_ref(k % 16);
            if (k < 16) begin
                write_register(ADDR_CTRL, (k % 2 == 0) ? 8'd16 : 8'd15);
                set_n((k % 2 == 0) ? 16 : 15);
            end else begin
                @(posedge clk_fb);
                #500;
                edge_offset  = 4000.0;
                offset_edges = 4;
            end
            for (int i = 0; i < 40; i++) begin
                @(posedge clk_ref);
                if (preset_en) restarts++;
            end
        end
        check(restarts == 0, $sformatf("%0d cycles in restart", restarts));
        end_case();
    endtask

    // ---------------------------------------------------------------- calibration reference
    // Expected results from the ring model itself: the nearer of the two
    // bands that bracket N x 50 MHz at V_mid, stepped while the lock voltage
    // lies outside V_lo to V_hi, and the code from the true slope at the
    // lock voltage, rounded in the log domain.
    function automatic int expected_band(input int n);
        real f_target;
        int  b;
        f_target = n * 50.0e6;
        b = 0;
        while (b < 15 && ring_frequency(b + 1, V_MIDDLE) >= f_target)
            b++;
        if (b < 15 && ring_frequency(b, V_MIDDLE) >= f_target
                && f_target - ring_frequency(b + 1, V_MIDDLE) < ring_frequency(b, V_MIDDLE) - f_target)
            b++;
        while (b > 0 && ring_frequency(b, 1.1) < f_target)
            b--;
        while (b < 15 && ring_frequency(b, 0.6) > f_target)
            b++;
        return b;
    endfunction

    // one-sided binary search alone: the slowest band that still reaches
    function automatic int search_only_band(input int n);
        int b;
        b = 0;
        while (b < 15 && ring_frequency(b + 1, V_MIDDLE) >= n * 50.0e6)
            b++;
        return b;
    endfunction

    function automatic real lock_voltage(input int band_value, input int n);
        real ratio;
        ratio = n * 50.0e6 / ring_frequency(band_value, V_MIDDLE) - 1.0;
        if (ring_b == 0.0)
            return V_MIDDLE + ratio / ring_a;
        return V_MIDDLE + (-ring_a + $sqrt(ring_a * ring_a + 4.0 * ring_b * ratio)) / (2.0 * ring_b);
    endfunction

    // 4 + code for nominal I_cp K_vco / N, from a gain in Hz/V
    function automatic real ideal_multiple(input real gain, input int n);
        return (112.5e-6 * 200.0e6 / 15.0) / (12.5e-6 * gain / n);
    endfunction

    function automatic int log_code(input real multiple);
        int m;
        m = $rtoi($floor(multiple));
        if (multiple > $sqrt(m * (m + 1.0))) m++;
        if (m < 4)  m = 4;
        if (m > 11) m = 11;
        return m - 4;
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // distance from the nearest rounding threshold, in the log domain
    function automatic real code_margin(input real multiple);
        real margin;
        margin = 1.0;
        for (int m = 4; m < 11; m++)
            if (magnitude($ln(multiple / $sqrt(m * (m + 1.0)))) < margin)
                margin = magnitude($ln(multiple / $sqrt(m * (m + 1.0))));
        return margin;
    endfunction

    function automatic real slope_gain(input int band_value, input real v);
        real x;
        x = v - V_MIDDLE;
        return ring_f0 / (ring_step ** band_value) * (ring_a + 2.0 * ring_b * x);
    endfunction

    function automatic real secant_gain(input int band_value);
        return (ring_frequency(band_value, 1.1) - ring_frequency(band_value, 0.6)) / 0.5;
    endfunction

    // ---------------------------------------------------------------- calibration helpers
    task automatic read_errors(output bit band_flag, output bit trim_flag);
        read_register(ADDR_STATUS, value);
        band_flag = value[4];
        trim_flag = value[5];
    endtask

    // Expected band and slope code at N, with a guard that the ring was
    // designed well clear of a rounding threshold.
    task automatic expect_trim(input int n, input int band_value, output int expected_code,
                               output real voltage);
        real multiple;
        voltage       = lock_voltage(band_value, n);
        multiple      = ideal_multiple(slope_gain(band_value, voltage), n);
        expected_code = log_code(multiple);
        check(code_margin(multiple) > 0.025,
              $sformatf("test ring too close to a code threshold at N = %0d (4 + code %0.2f)", n, multiple));
    endtask

    task automatic calibrate(input int n, input logic [7:0] band_value, input logic [7:0] code_value,
                             output int cycles);
        restart_device(n[7:0], band_value, code_value);
        wait_closed(CALIBRATION_LIMIT, cycles);
        check(cycles > 0, "loop closed after calibration");
    endtask

    task automatic check_calibration(input int n, output int expected_code);
        int  expected;
        real voltage;
        bit  band_flag;
        bit  trim_flag;
        expected = expected_band(n);
        expect_trim(n, expected, expected_code, voltage);
        $display("  N = %0d band %0d code %0d, expected band %0d code %0d, lock at %0.3f V",
                 n, band, code, expected, expected_code, voltage);
        check(band == expected, $sformatf("band %0d, expected %0d", band, expected));
        check(code == expected_code, $sformatf("code %0d, expected %0d", code, expected_code));
        read_errors(band_flag, trim_flag);
        check(!band_flag && !trim_flag, $sformatf("band_error %0b trim_error %0b", band_flag, trim_flag));
    endtask

    // ---------------------------------------------------------------- calibration cases
    task automatic case_bracket(input real f0);
        int expected_code;
        begin_case($sformatf("band search keeps the nearer bracketing band, f0 %0.1f MHz", f0 / 1.0e6));
        set_ring(f0, 1.08, 0.3, 0.0, 1'b0);
        check(search_only_band(15) != expected_band(15), "test ring does not separate the bracketing rule");
        calibrate(15, 8'd8, 8'd4, waited);
        check_calibration(15, expected_code);
        check(waited >= CALIBRATION_MIN && waited <= CALIBRATION_MAX, $sformatf("calibration of %0d cycles", waited));
        wait_lock(400, reached);
        check(reached, "lock");
        end_case();
    endtask

    task automatic case_curved();
        int  expected_code;
        int  secant_code;
        real voltage;
        begin_case("curved ring: the code follows the slope at the lock voltage");
        set_ring(1770.0e6, 1.12, 0.4, -0.5, 1'b0);
        calibrate(15, 8'd8, 8'd4, waited);
        check_calibration(15, expected_code);
        voltage     = lock_voltage(band, 15);
        secant_code = log_code(ideal_multiple(secant_gain(band), 15));
        $display("  slope %0.1f MHz/V, secant %0.1f MHz/V, secant code %0d",
                 slope_gain(band, voltage) / 1.0e6, secant_gain(band) / 1.0e6, secant_code);
        check(secant_code <= expected_code - 2, "test ring does not separate slope and secant");
        wait_lock(400, reached);
        check(reached, "lock");
        end_case();
    endtask

    // The nearer band at V_mid cannot reach the target below V_hi, so the
    // band steps once, faster, and all three counts are taken again.
    task automatic case_band_step();
        int expected_code;
        int counts;
        int nearer;
        begin_case("lock voltage above V_hi steps to the faster band");
        set_ring(1400.0e6, 1.10, 0.18, -0.4, 1'b0);
        nearer = search_only_band(15);
        if (15 * 50.0e6 - ring_frequency(nearer + 1, V_MIDDLE) < ring_frequency(nearer, V_MIDDLE) - 15 * 50.0e6)
            nearer++;
        check(nearer == expected_band(15) + 1, "test ring does not need a band step");
        counts = count_starts;
        calibrate(15, 8'd8, 8'd4, waited);
        check_calibration(15, expected_code);
        check(count_starts - counts == 10, $sformatf("%0d counts", count_starts - counts));
        wait_lock(400, reached);
        check(reached, "lock");
        end_case();
    endtask

    task automatic case_band_override_trim();
        int  expected_code;
        int  secant_code;
        int  counts;
        real voltage;
        bit  band_moved;
        begin_case("band override: three counts in that band and a slope code");
        set_ring(1580.0e6, 1.12, 0.235, -0.4, 1'b0);
        counts = count_starts;
        restart_device(8'd15, 8'h16, 8'd4);
        band_moved = 1'b0;
        waited     = -1;
        for (int i = 0; i < CALIBRATION_LIMIT && waited < 0; i++) begin
            @(posedge clk_ref);
            if (band !== 4'd6) band_moved = 1'b1;
            if (enable === 1'b1) waited = i + 1;
        end
        check(waited > 0, "loop closed");
        check(!band_moved, "band held at the register value");
        check(count_starts - counts == 3, $sformatf("%0d counts", count_starts - counts));
        expect_trim(15, 6, expected_code, voltage);
        secant_code = log_code(ideal_multiple(secant_gain(6), 15));
        $display("  code %0d, slope code %0d, secant code %0d, lock at %0.3f V", code, expected_code, secant_code, voltage);
        check(code == expected_code, $sformatf("code %0d, expected %0d", code, expected_code));
        check(secant_code >= expected_code + 2, "test ring does not separate slope and secant");
        wait_lock(400, reached);
        check(reached, "lock");
        end_case();
    endtask

    task automatic case_code_override();
        int expected_code;
        begin_case("code override: band searched, code from the register");
        set_ring(1300.0e6, 1.08, 0.3, 0.0, 1'b0);
        calibrate(15, 8'd8, 8'h0e, waited);
        check(band == expected_band(15), $sformatf("band %0d, expected %0d", band, expected_band(15)));
        check(code == 3'd6, $sformatf("code %0d", code));
        wait_lock(400, reached);
        check(reached, "lock");
        end_case();
    endtask

    task automatic case_overrides_skip();
        int counts;
        begin_case("band and code overridden: preset only, no counts");
        set_ring(1300.0e6, 1.08, 0.3, 0.0, 1'b0);
        counts = count_starts;
        restart_device(8'd15, 8'h18, 8'h0c);
        wait_closed(200, waited);
        check(waited >= 96 && waited <= 110, $sformatf("loop closed after %0d cycles", waited));
        check(count_starts == counts, $sformatf("%0d counts", count_starts - counts));
        check(band == 4'd8 && code == 3'd4, "band and code from the registers");
        wait_lock(400, reached);
        check(reached, "lock");
        end_case();
    endtask

    // A write of N with the loop locked: the band is kept when the new lock
    // voltage is inside V_lo to V_hi, and the code is trimmed for the new N.
    task automatic write_n_keep(input int n, input string where);
        int  expected_code;
        real voltage;
        bit  restarted;
        logic [3:0] band_before;
        band_before = band;
        expect_trim(n, band_before, expected_code, voltage);
        $display("  N = %0d keeps band %0d, lock %s at %0.3f V, code %0d", n, band_before, where, voltage, expected_code);
        check(voltage > 0.6 && voltage < 1.1, "test ring puts the lock voltage outside the taps");
        write_register(ADDR_CTRL, n[7:0]);
        set_n(n);
        restarted = 1'b0;
        reached   = 1'b0;
        for (int i = 0; i < 250 && !reached; i++) begin
            @(posedge clk_ref);
            if (preset_en || !enable) restarted = 1'b1;
            reached = lock === 1'b1;
        end
        check(!restarted, "loop opened");
        check(reached, "relock within 5 us");
        wait_ref(100);
        check(band == band_before, $sformatf("band %0d", band));
        check(code == expected_code, $sformatf("code %0d, expected %0d", code, expected_code));
    endtask

    task automatic case_keep_high();
        int expected_code;
        begin_case("a one-step write of N keeps the band, lock near 1.1 V");
        set_ring(1290.0e6, 1.08, 0.3, -0.05, 1'b0);
        calibrate(15, 8'd8, 8'd4, waited);
        check_calibration(15, expected_code);
        wait_lock(400, reached);
        check(reached, "lock");
        write_n_keep(16, "near 1.1 V");
        end_case();
    endtask

    task automatic case_keep_low();
        begin_case("a one-step write of N keeps the band, lock near 0.6 V");
        write_n_keep(15, "at mid-range");
        write_n_keep(14, "near 0.6 V");
        end_case();
    endtask

    task automatic case_write_restart();
        int expected_code;
        begin_case("a one-step write of N out of the band restarts");
        check(lock_voltage(band, 13) < 0.6, "test ring keeps N = 13 in the band");
        write_register(ADDR_CTRL, 8'd13);
        set_n(13);
        wait_restart(6, waited);
        check(waited > 0, "restart");
        wait_closed(CALIBRATION_LIMIT, waited);
        check(waited > 0, "closed again");
        check_calibration(13, expected_code);
        wait_lock(400, reached);
        check(reached, "lock at N = 13");
        end_case();
    endtask

    task automatic case_unreachable(input string name, input real f0, input int expected);
        bit band_flag;
        bit trim_flag;
        int locks;
        begin_case($sformatf("no band reaches N = 15: ring too %s", name));
        set_ring(f0, 1.08, 0.3, 0.0, 1'b1);
        calibrate(15, 8'd8, 8'd4, waited);
        read_errors(band_flag, trim_flag);
        check(band_flag, "band_error");
        check(!trim_flag, "trim_error");
        check(band == expected, $sformatf("band %0d, expected %0d", band, expected));
        locks = 0;

        // closed, never locked, restarted by the wide-gear limit
        waited = -1;
        for (int i = 0; i < 1100 && waited < 0; i++) begin
            @(posedge clk_ref);
            if (lock === 1'b1) locks++;
            if (preset_en === 1'b1) waited = i + 1;
        end
        check(waited > 0, "restart from the wide gear");
        for (int i = 0; i < CALIBRATION_LIMIT && enable !== 1'b1; i++) begin
            @(posedge clk_ref);
            if (lock === 1'b1) locks++;
        end
        check(enable === 1'b1, "closed after the second calibration");
        read_errors(band_flag, trim_flag);
        check(band_flag && band == expected, "band_error and band after the second calibration");
        check(locks == 0, $sformatf("lock raised for %0d cycles", locks));
        ring_limited = 1'b0;
        end_case();
    endtask

    // Without clk_fb the loop closes at most once, on the band and code of
    // the failed calibration, and the wide-gear limit restarts it. The N
    // handshake cannot finish after that, so the sequence keeps restarting.
    task automatic case_dead_ring();
        bit band_flag;
        bit trim_flag;
        int counts;
        int locks;
        begin_case("clk_fb stopped through calibration: errors set, no hang");
        set_ring(1300.0e6, 1.08, 0.3, 0.0, 1'b0);
        restart_device(8'd15, 8'd8, 8'd4);
        wait_ref(20);
        fb_stopped = 1'b1;
        counts = count_starts;
        locks  = 0;
        for (int i = 0; i < 3 * CALIBRATION_MAX; i++) begin
            @(posedge clk_ref);
            if (lock === 1'b1) locks++;
        end
        check(locks == 0, "lock without clk_fb");
        check(count_starts - counts >= 14, $sformatf("%0d counts, calibration not repeated", count_starts - counts));
        read_errors(band_flag, trim_flag);
        check(band_flag && trim_flag, $sformatf("band_error %0b trim_error %0b", band_flag, trim_flag));
        clear_faults();
        wait_closed(CALIBRATION_LIMIT, waited);
        check(waited > 0, "closed once the ring runs");
        read_errors(band_flag, trim_flag);
        check(!band_flag && !trim_flag && band == expected_band(15), "calibrated once the ring runs");
        end_case();
    endtask

    task automatic case_trim_range(input string name, input real f0, input real step, input real a,
                                   input logic [2:0] expected);
        bit  band_flag;
        bit  trim_flag;
        real multiple;
        begin_case($sformatf("trim out of range: ring gain too %s", name));
        set_ring(f0, step, a, 0.0, 1'b0);
        calibrate(15, 8'd8, 8'd4, waited);
        multiple = ideal_multiple(slope_gain(band, lock_voltage(band, 15)), 15);
        $display("  band %0d code %0d, 4 + code wanted %0.2f", band, code, multiple);
        check(multiple < 4.0 / 1.25 || multiple > 11.0 / 0.75, "test ring inside the trim range");
        read_errors(band_flag, trim_flag);
        check(trim_flag && !band_flag, $sformatf("trim_error %0b band_error %0b", trim_flag, band_flag));
        check(code == expected, $sformatf("code %0d, expected %0d", code, expected));
        wait_lock(400, reached);
        check(reached, "lock");
        end_case();
    endtask

    int start_mode_counts = 0;

    task automatic case_start_modes_skip();
        begin_case("fast_start and start_narrow run no count");
        check(start_mode_counts == 0, $sformatf("%0d counts in the start-mode cases", start_mode_counts));
        end_case();
    endtask

    // ---------------------------------------------------------------- trim arithmetic
    // The trim unit alone against real arithmetic on random three-count fits.
    logic        trim_start = 1'b0;
    logic [4:0]  trim_n     = 5'd15;
    logic [11:0] trim_low;
    logic [11:0] trim_middle;
    logic [11:0] trim_high;
    logic        trim_done;
    logic [2:0]  trim_code;
    logic        trim_band_error;
    logic        trim_code_error;

    levelgear_trim trim_unit (
        .clk          (clk_ref),
        .reset_n      (por_n),
        .start        (trim_start),
        .n_value      (trim_n),
        .count_low    (trim_low),
        .count_middle (trim_middle),
        .count_high   (trim_high),
        .done         (trim_done),
        .code         (trim_code),
        .band_error   (trim_band_error),
        .trim_error   (trim_code_error)
    );

    task automatic run_trim(input int n, input int low, input int middle, input int high);
        @(negedge clk_ref);
        trim_n      = n[4:0];
        trim_low    = low[11:0];
        trim_middle = middle[11:0];
        trim_high   = high[11:0];
        trim_start  = 1'b1;
        @(negedge clk_ref);
        trim_start  = 1'b0;
        for (int i = 0; i < 200 && trim_done !== 1'b1; i++)
            @(negedge clk_ref);
        check(trim_done === 1'b1, "trim finished");
    endtask

    int trim_seed = 17;

    function automatic int draw(input int range);
        return $unsigned($random(trim_seed)) % range;
    endfunction

    task automatic case_trim_arithmetic();
        int  tested;
        int  n;
        int  target;
        int  slope;
        int  curve;
        int  middle;
        real half_slope;
        real half_curve;
        real discriminant;
        real multiple;
        real root;
        bit  code_error;
        bit  band_flag;
        begin_case("trim arithmetic against real arithmetic, 400 random fits");
        tested = 0;
        for (int k = 0; k < 400; k++) begin
            n      = 12 + draw(7);
            target = 64 * n;
            slope  = 30 + draw(300);
            curve  = $rtoi(draw(1000) / 1000.0 * slope / 2.0) - slope / 4;
            if ((slope + curve) % 2 != 0) curve++;
            middle = target + $rtoi((draw(1000) / 500.0 - 1.0) * 0.9 * slope);

            half_slope   = slope / 2.0;
            half_curve   = curve / 2.0;
            discriminant = half_slope * half_slope + 4.0 * half_curve * (target - middle);
            if (discriminant <= 0.0) continue;
            multiple = 9.0 * target / (15.0 * $sqrt(discriminant));
            if (half_curve == 0.0)
                root = (target - middle) / half_slope;
            else
                root = (-half_slope + $sqrt(discriminant)) / (2.0 * half_curve);
            code_error = multiple < 4.0 / 1.2 || multiple > 11.0 / 0.8;
            // skip fits within rounding of a threshold
            if (code_margin(multiple) < 0.003) continue;
            if (magnitude(multiple / (4.0 / 1.2) - 1.0) < 0.003) continue;
            if (magnitude(multiple / (11.0 / 0.8) - 1.0) < 0.003) continue;
            if (magnitude(magnitude(root) - 1.4) < 0.01) continue;

            run_trim(n, middle - (slope - curve) / 2, middle, middle + (slope + curve) / 2);
            band_flag = root < -1.4 || root > 1.4;
            if (trim_code != log_code(multiple) || trim_code_error != code_error || trim_band_error != band_flag) begin
                check(1'b0, $sformatf("N %0d counts %0d %0d %0d: code %0d error %0b band %0b, expected %0d %0b %0b",
                                      n, middle - (slope - curve) / 2, middle, middle + (slope + curve) / 2,
                                      trim_code, trim_code_error, trim_band_error,
                                      log_code(multiple), code_error, band_flag));
            end
            tested++;
        end
        $display("  %0d fits compared", tested);
        check(tested > 300, $sformatf("only %0d fits compared", tested));

        // a flat ring asks for the largest code
        run_trim(15, 960, 960, 960);
        check(trim_code == 3'd7 && trim_code_error, "flat ring");
        // a dead ring saturates the fit terms
        run_trim(15, 0, 0, 0);
        check(trim_code == 3'd7 && trim_code_error && trim_band_error, "dead ring");
        // a ring that peaks below the target has no root in the band
        run_trim(15, 900, 940, 950);
        check(trim_band_error, "target above the peak of the fit");
        // nominal ring, 200 MHz/V at N = 15, gives nine units
        run_trim(15, 896, 960, 1024);
        check(trim_code == 3'd5 && !trim_code_error && !trim_band_error,
              $sformatf("nominal ring gives code %0d", trim_code));
        end_case();
    endtask

    // ---------------------------------------------------------------- run
    initial begin
        passed = 0;
        failed = 0;
        reset_unknowns = 0;
        run_unknowns   = 0;

        case_reset();
        case_defaults();
        case_range_check();
        case_normal_start();
        total = count_starts;
        case_fast_start(15);
        for (int n = 13; n <= 17; n += 2) begin
            case_rule_one(n, 0.0);
            case_rule_one(n, 4000.0);
            case_rule_one(n, 10000.0);
        end
        start_mode_counts += count_starts - total;
        case_one_miss();
        case_four_misses();
        case_mash(17, 8, 9, 8.5);
        case_mash(12, 6, 6, 6.0);
        case_mash(13, 6, 7, 6.5);
        total = count_starts;
        case_start_narrow();
        start_mode_counts += count_starts - total;
        case_supervisor("stopped", 1.0, 1'b1);
        case_supervisor("at half rate", 2.0, 1'b0);
        case_supervisor("at double rate", 0.5, 1'b0);
        case_wide_timeout();
        case_n_write();
        case_no_false_restart();

        case_trim_arithmetic();
        case_bracket(1362.5e6);
        case_bracket(1283.0e6);
        case_curved();
        case_band_step();
        case_band_override_trim();
        case_code_override();
        case_overrides_skip();
        case_start_modes_skip();
        case_keep_high();
        case_keep_low();
        case_write_restart();
        case_unreachable("slow", 520.0e6, 0);
        case_unreachable("fast", 2850.0e6, 15);
        case_dead_ring();
        case_trim_range("high", 1300.0e6, 1.08, 1.0, 3'd0);
        case_trim_range("low", 900.0e6, 1.02, 0.08, 3'd7);

        begin_case("every count after a 2 us settle, at ratio 16");
        check(count_starts > 0, "no count seen");
        check(settle_errors == 0, $sformatf("%0d counts without a full settle", settle_errors));
        check(ratio_errors == 0, $sformatf("%0d cycles of counting at another ratio", ratio_errors));
        end_case();

        begin_case("gear scoreboard over the run");
        check(score_errors == 0, $sformatf("%0d gear changes against the rules", score_errors));
        check(lock_errors == 0, $sformatf("%0d cycles of lock outside the narrow gear", lock_errors));
        check(idle_errors == 0, $sformatf("%0d pump control changes off the falling edge", idle_errors));
        end_case();

        begin_case("no unknown output after reset");
        check(run_unknowns == 0, $sformatf("%0d cycles with an unknown output", run_unknowns));
        reset_unknowns += run_unknowns;
        end_case();

        $display("cases = %0d", passed + failed);
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // ---------------------------------------------------------------- watchdog
    initial begin
        #80ms;
        $display("watchdog expired in %s", case_name);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule

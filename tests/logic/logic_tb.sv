// ----------------------------------------------------------------------------
// logic_tb.sv   self-checking testbench of the levelgear logic
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module logic_tb;

    localparam real REF_PERIOD = 20000.0;
    localparam real WINDOW     = 2500.0;
    localparam real RESULT_LAG = 3500.0;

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

    // ---------------------------------------------------------------- feedback clock and window detector
    // The ring runs at exactly N times the reference, the divider takes p
    // 1 ns after each edge, and while the pump is on the loop halves the
    // phase error of the edge train at every comparison.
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

            correction = (enable && !frozen) ? -pull_gain * base_error : 0.0;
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
        vco_period = REF_PERIOD / n;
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
        begin_case("preset for 2 us, then wide gear");
        restart_device(8'd15, 8'd8, 8'd4);
        wait_ref(4);
        check(preset_en && preset == 2'd1 && !enable, "preset during start");
        read_register(ADDR_STATUS, value);
        check(value[3], "busy while preset");
        wait_closed(200, waited);
        check(waited >= 96 && waited <= 110, $sformatf("loop closed after %0d cycles", waited));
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
        wait_closed(200, waited);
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
        wait_closed(200, waited);
        edge_offset  = 5000.0;
        offset_edges = 100000;
        wait_restart(1100, waited);
        check(waited >= 995 && waited <= 1010, $sformatf("restart after %0d cycles", waited));
        offset_edges = 0;
        total = n_transfers;
        wait_closed(200, waited);
        check(n_transfers - total == 1, $sformatf("%0d transfers of N before the close", n_transfers - total));
        check(waited >= 96 && waited <= 110, $sformatf("full preset after the restart, %0d cycles", waited));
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
        case_fast_start(15);
        for (int n = 13; n <= 17; n += 2) begin
            case_rule_one(n, 0.0);
            case_rule_one(n, 4000.0);
            case_rule_one(n, 10000.0);
        end
        case_one_miss();
        case_four_misses();
        case_mash(17, 8, 9, 8.5);
        case_mash(12, 6, 6, 6.0);
        case_mash(13, 6, 7, 6.5);
        case_start_narrow();
        case_supervisor("stopped", 1.0, 1'b1);
        case_supervisor("at half rate", 2.0, 1'b0);
        case_supervisor("at double rate", 0.5, 1'b0);
        case_wide_timeout();
        case_n_write();
        case_no_false_restart();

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
        #5ms;
        $display("watchdog expired in %s", case_name);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule

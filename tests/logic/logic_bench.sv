// ----------------------------------------------------------------------------
// logic_bench.sv   self-checking bench of the logic around the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_bench;

    localparam logic [1:0] WIDE   = 2'd0;
    localparam logic [1:0] MIDDLE = 2'd1;
    localparam logic [1:0] NARROW = 2'd2;

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_STATUS = 2'd1;

    // ---------------------------------------------------------------- limits, reference cycles
    localparam int  LOCK_CYCLES    = 15000;
    localparam int  RELOCK_CYCLES  = 250;
    localparam int  HOLD_CYCLES    = 200;
    localparam int  RESTART_CYCLES = 1200;
    localparam int  UNREACHABLE_CYCLES = 20000;
    localparam real RELOCK_LIMIT_US = 5.0;
    localparam real WINDOW_LOW     = 0.5;
    localparam real WINDOW_HIGH    = 1.2;
    localparam real LATE_PS        = 4000.0;

    levelgear_harness harness ();

    // ---------------------------------------------------------------- bookkeeping
    string cases_folder;
    string corners [3] = '{"tt", "ss_hot", "ff_cold"};

    int    cases          = 0;
    int    failures       = 0;
    int    reset_unknowns = 0;
    bit    case_ok;
    string case_name;
    int    failures_before;

    task automatic begin_case(input string name);
        case_name       = name;
        case_ok         = 1'b1;
        failures_before = harness.monitor.failures;
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            case_ok = 1'b0;
            $display("  FAIL %s: %s at %0.3f us", case_name, what, $realtime * 1.0e-6);
        end
    endtask

    task automatic end_case();
        check(harness.monitor.failures == failures_before,
              $sformatf("%0d model assertions", harness.monitor.failures - failures_before));
        cases++;
        if (!case_ok) failures++;
        $display("%s %s", case_ok ? "pass" : "FAIL", case_name);
    endtask

    function automatic string params_file(input string corner);
        return {cases_folder, "/model_", corner, ".txt"};
    endfunction

    // band whose lock voltage for N lies nearest the middle tap
    function automatic int nearest_band(input int n);
        real distance;
        real best;
        int  chosen;
        best   = 1.0e9;
        chosen = 0;
        for (int b = 0; b < 16; b++) begin
            distance = harness.target_voltage(b, n) - harness.model.v_mid;
            if (distance < 0.0) distance = -distance;
            if (distance < best) begin
                best   = distance;
                chosen = b;
            end
        end
        return chosen;
    endfunction

    // ---------------------------------------------------------------- shared steps
    logic [7:0] value;
    real        us;
    bit         reached;
    bit         dropped;

    task automatic cold_start(input int n, output real lock_us);
        harness.start(n[7:0], -1, -1, -1.0, 0.0);
        harness.wait_lock(LOCK_CYCLES, harness.t_release, lock_us);
    endtask

    task automatic fast_start(input int n, input real error_ps, output real lock_us);
        int b;
        b = nearest_band(n);
        harness.start(8'h40 | n[7:0], b, 4, harness.model.v_mid, error_ps);
        harness.wait_lock(LOCK_CYCLES, harness.t_release, lock_us);
    endtask

    task automatic hold_lock(input int cycles, output bit held);
        held = 1'b1;
        repeat (cycles) begin
            @(posedge harness.clk_ref);
            if (harness.lock !== 1'b1) held = 1'b0;
        end
    endtask

    task automatic wait_restart(input int cycles, output bit restarted);
        restarted = 1'b0;
        for (int i = 0; i < cycles && !restarted; i++) begin
            @(posedge harness.clk_ref);
            restarted = harness.preset_en === 1'b1;
        end
    endtask

    // ================================================================ cases
    task automatic case_reset();
        int unknowns;
        begin_case("reset leaves no output unknown");
        unknowns = 0;
        harness.por_n = 1'b0;
        harness.rst_n = 1'b0;
        harness.wait_ref(8);
        for (int a = 0; a < 4; a++) begin
            harness.read_register(a[1:0], value);
            unknowns += harness.unknown_outputs();
        end
        harness.por_n = 1'b1;
        harness.wait_ref(4);
        for (int a = 0; a < 4; a++) begin
            harness.read_register(a[1:0], value);
            unknowns += harness.unknown_outputs();
        end
        harness.rst_n = 1'b1;
        harness.wait_ref(8);
        for (int a = 0; a < 4; a++) begin
            harness.read_register(a[1:0], value);
            unknowns += harness.unknown_outputs();
        end
        reset_unknowns = unknowns;
        check(unknowns == 0, $sformatf("%0d unknown output bits", unknowns));
        end_case();
    endtask

    task automatic case_cold_start(input string corner, input int n);
        bit held;
        begin_case($sformatf("cold start at N = %0d, %s", n, corner));
        cold_start(n, us);
        check(us >= 0.0, "lock");
        if (us >= 0.0) begin
            hold_lock(HOLD_CYCLES, held);
            check(held, "lock held");
            harness.measure_gain(n);
            $display("  band %0d code %0d vlock %0.3f V gain %0.3f of nominal, lock after %0.2f us",
                     harness.band, harness.code, harness.vlock, harness.ratio_to_nominal, us);
            check(!harness.band_error && !harness.trim_error,
                  $sformatf("band_error %0b trim_error %0b", harness.band_error, harness.trim_error));
            check(harness.vlock >= WINDOW_LOW && harness.vlock <= WINDOW_HIGH,
                  $sformatf("lock voltage %0.3f V outside the control window", harness.vlock));
            harness.monitor.check_trim(harness.ratio_to_nominal);
        end
        end_case();
    endtask

    task automatic case_relock(input int from, input int to);
        logic [3:0] band_before;
        begin_case($sformatf("one-step relock from N = %0d to %0d", from, to));
        if (harness.lock !== 1'b1 || harness.dut.n_value != from) begin
            fast_start(from, 0.0, us);
            check(us >= 0.0, "lock before the write");
        end
        band_before = harness.band;
        harness.write_register(ADDR_CTRL, to[7:0]);
        harness.wait_unlock(20, dropped);
        check(dropped, "lock flag dropped by the write");
        harness.wait_lock(RELOCK_CYCLES * 4, harness.t_written, us);
        $display("  relock after %0.2f us", us);
        check(us >= 0.0 && us <= RELOCK_LIMIT_US, $sformatf("relock after %0.2f us", us));
        check(harness.band == band_before, "band kept");
        end_case();
    endtask

    task automatic case_rejected_writes();
        logic [7:0] rejected [4];
        logic [7:0] written;
        bit held;
        rejected = '{8'd44, 8'd11, 8'd19, 8'd236};
        begin_case("writes of N outside 12 to 18 are rejected");
        if (harness.lock !== 1'b1) begin
            fast_start(15, 0.0, us);
            check(us >= 0.0, "lock before the writes");
        end
        harness.read_register(ADDR_CTRL, value);
        for (int i = 0; i < 4; i++) begin
            written = value;
            harness.write_register(ADDR_CTRL, rejected[i]);
            harness.read_register(ADDR_STATUS, value);
            check(value[6] === 1'b1, $sformatf("n_rejected after a write of %0d", rejected[i]));
            harness.read_register(ADDR_CTRL, value);
            check(value[4:0] == written[4:0], $sformatf("N %0d after a write of %0d", value[4:0], rejected[i]));
            hold_lock(20, held);
            check(held, $sformatf("lock held through a write of %0d", rejected[i]));
        end
        harness.write_register(ADDR_CTRL, {3'b0, value[4:0]});
        harness.read_register(ADDR_STATUS, value);
        check(value[6] === 1'b0, "n_rejected cleared by a good write");
        harness.wait_lock(RELOCK_CYCLES * 4, harness.t_written, us);
        check(us >= 0.0, "lock after the good write");
        end_case();
    endtask

    // The supervisor must see the missing or thinned feedback clock, drop
    // lock and restart the sequence. The fault is then removed.
    task automatic case_feedback_fault(input string name, input bit stop, input int keep);
        bit restarted;
        begin_case(name);
        if (harness.lock !== 1'b1) begin
            fast_start(15, 0.0, us);
            check(us >= 0.0, "lock before the fault");
        end
        harness.model.fb_stopped = stop;
        harness.model.fb_keep    = keep;
        wait_restart(RESTART_CYCLES, restarted);
        check(restarted, "sequence restarted");
        harness.wait_ref(4);
        check(harness.lock !== 1'b1, "lock dropped");
        harness.model.fb_stopped = 1'b0;
        harness.model.fb_keep    = 1;
        harness.wait_lock(LOCK_CYCLES, $realtime, us);
        check(us >= 0.0, "lock after the restart");
        end_case();
    endtask

    // band_error is cleared by every restart of the sequence, so it is
    // sampled through the run.
    task automatic case_unreachable();
        bit locked;
        begin_case("ring that cannot reach N = 18 sets band_error");
        harness.model.ring_scale = 0.6;
        harness.start(8'd18, -1, -1, -1.0, 0.0);
        locked = 1'b0;
        reached = 1'b0;
        for (int i = 0; i < UNREACHABLE_CYCLES; i++) begin
            @(posedge harness.clk_ref);
            if (harness.lock === 1'b1) locked = 1'b1;
            if (i % 500 == 499) begin
                harness.read_register(ADDR_STATUS, value);
                if (value[4] === 1'b1) reached = 1'b1;
            end
        end
        check(reached, "band_error");
        check(!locked, "no lock flag");
        harness.model.ring_scale = 1.0;
        end_case();
    endtask

    task automatic case_fast_start(input int n, input real error_ps);
        int shifts;
        begin_case($sformatf("fast_start at N = %0d with %0.0f ps error", n, error_ps));
        shifts = harness.monitor.middle_shifts;
        fast_start(n, error_ps, us);
        check(us >= 0.0 && us < 20.0, $sformatf("lock after %0.2f us", us));
        check(harness.monitor.middle_shifts > shifts, "first middle comparison checked");
        end_case();
    endtask

    task automatic case_start_narrow(input int n);
        bit left_narrow;
        int closed;
        int b;
        begin_case($sformatf("start_narrow at N = %0d", n));
        b = nearest_band(n);
        harness.start(8'h80 | n[7:0], b, 4, harness.target_voltage(b, n), 0.0);
        left_narrow = 1'b0;
        closed      = 0;
        us = -1.0;
        // STATUS follows the pump's enable by a cycle, so the gear is judged
        // from the second cycle with the loop closed.
        for (int i = 0; i < 400 && us < 0.0; i++) begin
            @(posedge harness.clk_ref);
            if (harness.enable === 1'b1) closed++;
            if (closed > 1 && harness.gear !== NARROW) left_narrow = 1'b1;
            if (harness.narrow !== 1'b1) left_narrow = 1'b1;
            if (harness.lock === 1'b1) us = ($realtime - harness.t_release) * 1.0e-6;
        end
        check(!left_narrow, "narrow gear from the release of reset");
        check(us >= 0.0 && us < 2.0, $sformatf("lock after %0.2f us", us));
        end_case();
    endtask

    // A single out-of-window comparison restarts the count, so runs of seven
    // never reach sixteen and the middle gear is held.
    task automatic case_single_misses();
        int results;
        bit left_middle;
        begin_case("single misses hold the middle gear");
        harness.start(8'h4f, nearest_band(15), 4, harness.model.v_mid, 0.0);
        harness.wait_gear(MIDDLE, 2000, reached);
        check(reached, "middle gear");
        left_middle = 1'b0;
        for (int i = 0; i < 20 && reached; i++) begin
            harness.model.fb_late       = LATE_PS;
            harness.model.fb_late_count = 1;
            repeat (8) begin
                @(posedge harness.clk_fb);
                if (harness.gear !== MIDDLE || harness.lock === 1'b1) left_middle = 1'b1;
            end
        end
        check(!left_middle, "gear moved with single misses");
        harness.wait_lock(LOCK_CYCLES, $realtime, us);
        check(us >= 0.0, "lock once the misses stop");
        end_case();
    endtask

    task automatic case_four_misses();
        bit held;
        begin_case("three misses keep lock, four return to wide");
        fast_start(15, 0.0, us);
        check(us >= 0.0, "lock");
        hold_lock(40, held);
        @(posedge harness.clk_fb);
        harness.model.fb_late       = LATE_PS;
        harness.model.fb_late_count = 3;
        hold_lock(40, held);
        check(held && harness.gear === NARROW, "lock held through three misses");
        @(posedge harness.clk_fb);
        harness.model.fb_late_count = 4;
        reached = 1'b0;
        for (int i = 0; i < 20 && !reached; i++) begin
            @(posedge harness.clk_ref);
            reached = harness.gear === WIDE && harness.lock !== 1'b1;
        end
        check(reached, "wide gear and lock dropped after four misses");
        harness.wait_lock(LOCK_CYCLES, $realtime, us);
        check(us >= 0.0, "relock");
        end_case();
    endtask

    // ================================================================ run
    real cold_us;

    initial begin
        if (!$value$plusargs("cases=%s", cases_folder)) cases_folder = "tests/cases";
        harness.model.load_parameters(params_file("tt"));

        case_reset();

        foreach (corners[c]) begin
            harness.model.load_parameters(params_file(corners[c]));
            case_cold_start(corners[c], 12);
            case_cold_start(corners[c], 15);
            case_cold_start(corners[c], 18);
        end

        harness.model.load_parameters(params_file("tt"));
        case_relock(15, 16);
        case_relock(16, 15);
        case_rejected_writes();
        case_feedback_fault("clk_fb stopped", 1'b1, 1);
        case_feedback_fault("clk_fb at half rate", 1'b0, 2);
        case_unreachable();
        case_fast_start(13, 0.0);
        case_fast_start(17, 4000.0);
        case_start_narrow(15);
        case_single_misses();
        case_four_misses();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule

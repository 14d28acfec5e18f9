// ----------------------------------------------------------------------------
// model_run.sv   one calibration, relock or phase step run
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_run;

    localparam int LOCK_CYCLES   = 20000;
    localparam int RELOCK_CYCLES = 5000;
    localparam int SETTLE_CYCLES = 100;
    localparam int STEP_SETTLE   = 200;
    localparam int STEP_RESULTS  = 40;
    localparam int BASELINE      = 16;

    levelgear_harness harness ();

    string params;
    int    n;
    int    next_n;
    int    band_value;
    int    code_value;
    real   step_ps;
    real   start_error_ps;
    bit    fast_start;
    bit    start_narrow;
    bit    stepping;

    real   lock_us;
    real   relock_us;
    real   start_voltage;
    real   baseline;
    bit    dropped;
    int    first;
    logic [7:0] ctrl;

    initial begin
        // ---------------------------------------------------------------- options
        if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is required");
        if (!$value$plusargs("n=%d", n))           $fatal(1, "+n=N is required");
        if (!$value$plusargs("next=%d", next_n))   next_n = -1;
        if (!$value$plusargs("band=%d", band_value)) band_value = -1;
        if (!$value$plusargs("code=%d", code_value)) code_value = -1;
        if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 0.0;
        if (!$value$plusargs("start_error_ps=%f", start_error_ps)) start_error_ps = 0.0;
        if (!$value$plusargs("ring_scale=%f", harness.model.ring_scale)) harness.model.ring_scale = 1.0;
        fast_start   = $test$plusargs("fast_start");
        stepping     = $test$plusargs("step_ps");
        start_narrow = $test$plusargs("start_narrow") || stepping;

        if (n < 12 || n > 18) $fatal(1, "+n must be 12 to 18");
        if ((fast_start || start_narrow) && (band_value < 0 || code_value < 0))
            $fatal(1, "a start mode needs +band and +code");

        harness.model.load_parameters(params);

        // ---------------------------------------------------------------- start and lock
        ctrl = {start_narrow, fast_start, 1'b0, n[4:0]};
        if (start_narrow)    start_voltage = harness.target_voltage(band_value, n);
        else if (fast_start) start_voltage = harness.model.v_mid;
        else                 start_voltage = -1.0;

        harness.start(ctrl, band_value, code_value, start_voltage, start_error_ps);
        harness.wait_lock(LOCK_CYCLES, harness.t_release, lock_us);

        harness.wait_ref(SETTLE_CYCLES);
        harness.measure_gain(n);
        if (lock_us >= 0.0 && !fast_start && !start_narrow && !harness.band_error && !harness.trim_error)
            harness.monitor.check_trim(harness.ratio_to_nominal);
        if (lock_us < 0.0)
            harness.monitor.fail("no lock");

        $display("cal n=%0d band=%0d code=%0d vlock=%0.4f kvco=%0.4e gain_ratio=%0.4f lock_us=%0.3f band_error=%0d trim_error=%0d",
                 n, harness.band, harness.code, harness.vlock, harness.kvco, harness.ratio_to_nominal,
                 lock_us, harness.band_error, harness.trim_error);

        // ---------------------------------------------------------------- one-step change of N
        if (next_n >= 0 && lock_us >= 0.0) begin
            harness.write_register(harness.ADDR_CTRL, next_n[7:0]);
            harness.wait_unlock(20, dropped);
            if (!dropped) harness.monitor.fail("lock flag held through a write of N");
            harness.wait_lock(RELOCK_CYCLES, harness.t_written, relock_us);
            if (relock_us < 0.0) harness.monitor.fail("no relock");
            $display("relock from=%0d to=%0d us=%0.3f", n, next_n, relock_us);
        end else if (next_n >= 0) begin
            $display("relock from=%0d to=%0d us=-1", n, next_n);
        end

        // ---------------------------------------------------------------- phase step
        // The error is the feedback edge less the reference edge, less its
        // mean over the comparisons just before the step.
        if (stepping && lock_us >= 0.0) begin
            repeat (STEP_SETTLE) @(harness.model.compared);
            baseline = 0.0;
            repeat (BASELINE) begin
                @(harness.model.compared);
                baseline += harness.model.compare_error / BASELINE;
            end
            @(negedge harness.clk_ref);
            harness.reference.step(step_ps);
            first = harness.model.comparisons;
            wait (harness.model.comparisons >= first + STEP_RESULTS + 4);
            while (harness.model.history_t_up[first % harness.model.HISTORY] < harness.reference.t_stepped)
                first++;
            for (int k = 0; k < STEP_RESULTS; k++)
                $display("step k=%0d error_ps=%0.2f", k,
                         harness.model.history_error[(first + k) % harness.model.HISTORY] - baseline);
        end else if (stepping) begin
            harness.monitor.fail("no lock before the phase step");
        end

        $display("assert_failures = %0d", harness.monitor.failures);
        $finish;
    end

endmodule

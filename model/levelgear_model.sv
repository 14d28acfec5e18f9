// ----------------------------------------------------------------------------
// levelgear_model.sv   real-number model of the analog blocks
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module levelgear_model (
    input  logic       clk_ref,
    input  logic       both_edges,
    input  logic       narrow,
    input  logic       enable,
    input  logic [2:0] code,
    input  logic [3:0] band,
    input  logic [4:0] p,
    input  logic [1:0] preset,
    input  logic       preset_en,
    output logic       clk_fb,
    output logic       win,
    output logic       rise,
    output logic       seq
);

    localparam int  BANDS      = 16;
    localparam int  CODES      = 8;
    localparam int  MAX_POINTS = 32;
    localparam real RESULT_LAG = 3500.0;
    localparam real F_MIN      = 1.0e6;
    localparam real COMPLIANCE = 0.15;

    // ================================================================ parameters
    // Every numeric key has one slot. Slot numbers follow the order in which
    // build_keys names them.
    localparam int SCALARS  = 13;
    localparam int I_FIRST  = SCALARS;
    localparam int V_FIRST  = I_FIRST + 4 * CODES;
    localparam int F_FIRST  = V_FIRST + MAX_POINTS;
    localparam int SLOTS    = F_FIRST + BANDS * MAX_POINTS;
    localparam int LEAK     = 12;

    string key_name [SLOTS];
    real   slot     [SLOTS];
    bit    seen     [SLOTS];

    string corner = "";
    real   vdd;
    real   v_lo;
    real   v_mid;
    real   v_hi;
    real   r_wide;
    real   r_narrow;
    real   c1;
    real   c2;
    real   pfd_reset_delay;
    real   window;
    real   div_delay;
    real   leak;
    int    points;

    real   i_up_wide   [CODES];
    real   i_dn_wide   [CODES];
    real   i_up_narrow [CODES];
    real   i_dn_narrow [CODES];
    real   vctrl_point [MAX_POINTS];
    real   f_point     [BANDS * MAX_POINTS];
    real   f_tangent   [BANDS * MAX_POINTS];

    bit    loaded      = 1'b0;
    int    load_errors = 0;

    // Test hooks: a ring scaled below its measured range, and a feedback
    // output that is stopped, thinned or delayed while the ring runs on.
    real   ring_scale   = 1.0;
    bit    fb_stopped   = 1'b0;
    int    fb_keep      = 1;
    real   fb_late      = 0.0;
    int    fb_late_count = 0;

    function automatic void build_keys();
        string scalar_names [SCALARS];
        scalar_names = '{"vdd", "v_lo", "v_mid", "v_hi", "r_wide", "r_narrow", "c1", "c2",
                         "pfd_reset_delay", "window", "div_delay", "points", "leak"};
        for (int i = 0; i < SCALARS; i++)
            key_name[i] = scalar_names[i];
        for (int c = 0; c < CODES; c++) begin
            key_name[I_FIRST + c]             = $sformatf("i_up_wide_%0d", c);
            key_name[I_FIRST + CODES + c]     = $sformatf("i_dn_wide_%0d", c);
            key_name[I_FIRST + 2 * CODES + c] = $sformatf("i_up_narrow_%0d", c);
            key_name[I_FIRST + 3 * CODES + c] = $sformatf("i_dn_narrow_%0d", c);
        end
        for (int k = 0; k < MAX_POINTS; k++)
            key_name[V_FIRST + k] = $sformatf("vctrl_%0d", k);
        for (int b = 0; b < BANDS; b++)
            for (int k = 0; k < MAX_POINTS; k++)
                key_name[F_FIRST + b * MAX_POINTS + k] = $sformatf("f_%0d_%0d", b, k);
    endfunction

    function automatic int slot_of(input string key);
        for (int i = 0; i < SLOTS; i++)
            if (key_name[i] == key) return i;
        return -1;
    endfunction

    task automatic load_error(input string file, input int line_number, input string what);
        load_errors++;
        $display("parameter error: %s line %0d: %s", file, line_number, what);
    endtask

    // Keys are `name value` in SI units, with # starting a comment. Every key
    // except leak is required, and an unknown, repeated or unparsed line is
    // an error, so the run stops rather than falls back to a default.
    task automatic load_parameters(input string file);
        int    fd;
        int    line_number;
        int    items;
        int    index;
        int    cut;
        string line;
        string text;
        string key;
        string value;
        string extra;
        real   number;
        bit    corner_seen;

        build_keys();
        for (int i = 0; i < SLOTS; i++) begin
            seen[i] = 1'b0;
            slot[i] = 0.0;
        end
        corner_seen = 1'b0;
        load_errors = 0;
        line_number = 0;

        fd = $fopen(file, "r");
        if (fd == 0) begin
            $display("parameter error: cannot open %s", file);
            $fatal(1, "no parameter file");
        end

        // ---------------------------------------------------------------- lines
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line_number++;

            text = line;
            cut  = -1;
            for (int i = 0; i < text.len() && cut < 0; i++)
                if (text[i] == "#") cut = i;
            if (cut == 0) text = "";
            else if (cut > 0) text = text.substr(0, cut - 1);

            key   = "";
            value = "";
            extra = "";
            items = $sscanf(text, "%s %s %s", key, value, extra);
            if (items <= 0 || key == "") continue;
            if (items != 2) begin
                load_error(file, line_number, $sformatf("expected `key value`, got \"%s\"", text));
                continue;
            end

            if (key == "corner") begin
                if (corner_seen) load_error(file, line_number, "corner given twice");
                corner      = value;
                corner_seen = 1'b1;
                continue;
            end

            index = slot_of(key);
            if (index < 0) begin
                load_error(file, line_number, $sformatf("unknown key %s", key));
                continue;
            end
            if (seen[index]) begin
                load_error(file, line_number, $sformatf("key %s given twice", key));
                continue;
            end
            extra = "";
            if ($sscanf(value, "%f%s", number, extra) != 1) begin
                load_error(file, line_number, $sformatf("value of %s is not a number: %s", key, value));
                continue;
            end
            slot[index] = number;
            seen[index] = 1'b1;
        end
        $fclose(fd);

        // ---------------------------------------------------------------- presence
        if (!corner_seen) load_error(file, line_number, "missing key corner");
        for (int i = 0; i < V_FIRST; i++)
            if (!seen[i] && i != LEAK)
                load_error(file, line_number, $sformatf("missing key %s", key_name[i]));

        points = $rtoi(slot[11]);
        if (!seen[11] || points < 2 || points > MAX_POINTS || points != slot[11]) begin
            load_error(file, line_number, $sformatf("points must be a whole number from 2 to %0d", MAX_POINTS));
            points = 2;
        end
        for (int k = 0; k < MAX_POINTS; k++) begin
            if (k < points && !seen[V_FIRST + k])
                load_error(file, line_number, $sformatf("missing key %s", key_name[V_FIRST + k]));
            if (k >= points && seen[V_FIRST + k])
                load_error(file, line_number, $sformatf("key %s beyond points", key_name[V_FIRST + k]));
            for (int b = 0; b < BANDS; b++) begin
                index = F_FIRST + b * MAX_POINTS + k;
                if (k < points && !seen[index])
                    load_error(file, line_number, $sformatf("missing key %s", key_name[index]));
                if (k >= points && seen[index])
                    load_error(file, line_number, $sformatf("key %s beyond points", key_name[index]));
            end
        end

        // ---------------------------------------------------------------- values
        vdd             = slot[0];
        v_lo            = slot[1];
        v_mid           = slot[2];
        v_hi            = slot[3];
        r_wide          = slot[4];
        r_narrow        = slot[5];
        c1              = slot[6];
        c2              = slot[7];
        pfd_reset_delay = slot[8];
        window          = slot[9];
        div_delay       = slot[10];
        leak            = slot[LEAK];
        for (int c = 0; c < CODES; c++) begin
            i_up_wide[c]   = slot[I_FIRST + c];
            i_dn_wide[c]   = slot[I_FIRST + CODES + c];
            i_up_narrow[c] = slot[I_FIRST + 2 * CODES + c];
            i_dn_narrow[c] = slot[I_FIRST + 3 * CODES + c];
        end
        for (int k = 0; k < MAX_POINTS; k++)
            vctrl_point[k] = slot[V_FIRST + k];
        for (int i = 0; i < BANDS * MAX_POINTS; i++)
            f_point[i] = slot[F_FIRST + i];

        if (!(vdd > 0.0 && v_lo > 0.0 && v_lo < v_mid && v_mid < v_hi && v_hi < vdd))
            load_error(file, line_number, "ladder taps must rise between 0 and vdd");
        if (!(r_wide > 0.0 && r_narrow > 0.0 && c1 > 0.0 && c2 > 0.0))
            load_error(file, line_number, "filter values must be positive");
        if (!(pfd_reset_delay > 0.0 && window > 0.0 && div_delay > 0.0))
            load_error(file, line_number, "delays must be positive");
        for (int c = 0; c < CODES; c++)
            if (!(i_up_wide[c] > 0.0 && i_dn_wide[c] > 0.0 && i_up_narrow[c] > 0.0 && i_dn_narrow[c] > 0.0))
                load_error(file, line_number, $sformatf("pump currents of code %0d must be positive", c));
        for (int k = 1; k < points; k++)
            if (!(vctrl_point[k] > vctrl_point[k - 1]))
                load_error(file, line_number, "vctrl points must rise");
        for (int b = 0; b < BANDS; b++)
            for (int k = 0; k < points; k++)
                if (!(f_point[b * MAX_POINTS + k] > 0.0))
                    load_error(file, line_number, $sformatf("f_%0d_%0d must be positive", b, k));

        if (load_errors != 0) begin
            $display("parameter error: %0d errors in %s", load_errors, file);
            $fatal(1, "bad parameter file");
        end

        for (int b = 0; b < BANDS; b++)
            build_tangents(b);
        $display("parameters %s: corner %s", file, corner);
        restart_state(v_mid, v_mid);
        loaded = 1'b1;
    endtask

    // ================================================================ ring
    // Monotone cubic (Fritsch-Carlson) through the measured points, so that
    // the gain is continuous at the points. Outside them the end tangent
    // extends the curve.
    function automatic void build_tangents(input int b);
        real h     [MAX_POINTS];
        real delta [MAX_POINTS];
        real alpha;
        real beta;
        real scale;
        int  base;
        base = b * MAX_POINTS;

        for (int k = 0; k < points - 1; k++) begin
            h[k]     = vctrl_point[k + 1] - vctrl_point[k];
            delta[k] = (f_point[base + k + 1] - f_point[base + k]) / h[k];
        end
        f_tangent[base] = delta[0];
        f_tangent[base + points - 1] = delta[points - 2];
        for (int k = 1; k < points - 1; k++)
            f_tangent[base + k] = (delta[k - 1] * delta[k] <= 0.0) ? 0.0 : (delta[k - 1] + delta[k]) / 2.0;

        for (int k = 0; k < points - 1; k++) begin
            if (delta[k] == 0.0) begin
                f_tangent[base + k]     = 0.0;
                f_tangent[base + k + 1] = 0.0;
            end else begin
                alpha = f_tangent[base + k] / delta[k];
                beta  = f_tangent[base + k + 1] / delta[k];
                if (alpha * alpha + beta * beta > 9.0) begin
                    scale = 3.0 / $sqrt(alpha * alpha + beta * beta);
                    f_tangent[base + k]     = scale * alpha * delta[k];
                    f_tangent[base + k + 1] = scale * beta * delta[k];
                end
            end
        end
    endfunction

    // Frequency and slope of band b at v, left in ring_f and ring_k.
    real ring_f;
    real ring_k;

    function automatic void evaluate_ring(input int b, input real v);
        int  base;
        int  k;
        real h;
        real t;
        real f0;
        real f1;
        real m0;
        real m1;
        base = b * MAX_POINTS;

        if (v <= vctrl_point[0]) begin
            ring_k = f_tangent[base];
            ring_f = f_point[base] + ring_k * (v - vctrl_point[0]);
        end else if (v >= vctrl_point[points - 1]) begin
            ring_k = f_tangent[base + points - 1];
            ring_f = f_point[base + points - 1] + ring_k * (v - vctrl_point[points - 1]);
        end else begin
            k = 0;
            while (v > vctrl_point[k + 1]) k++;
            h  = vctrl_point[k + 1] - vctrl_point[k];
            t  = (v - vctrl_point[k]) / h;
            f0 = f_point[base + k];
            f1 = f_point[base + k + 1];
            m0 = f_tangent[base + k] * h;
            m1 = f_tangent[base + k + 1] * h;
            ring_f = f0 + t * (m0 + t * (3.0 * (f1 - f0) - 2.0 * m0 - m1 + t * (2.0 * (f0 - f1) + m0 + m1)));
            ring_k = (m0 + t * (6.0 * (f1 - f0) - 4.0 * m0 - 2.0 * m1 + t * (6.0 * (f0 - f1) + 3.0 * m0 + 3.0 * m1))) / h;
        end
        ring_f = ring_f * ring_scale;
        ring_k = ring_k * ring_scale;
        if (ring_f < F_MIN) begin
            ring_f = F_MIN;
            ring_k = 0.0;
        end
    endfunction

    function automatic real ring_frequency(input int b, input real v);
        evaluate_ring(b, v);
        return ring_f;
    endfunction

    // local gain, Hz/V
    function automatic real ring_slope(input int b, input real v);
        evaluate_ring(b, v);
        return ring_k;
    endfunction

    // vctrl at which band b runs at f, by bisection over 0 to vdd
    function automatic real lock_voltage(input int b, input real f);
        real low;
        real high;
        real middle;
        low  = 0.0;
        high = vdd;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (ring_frequency(b, middle) < f) low = middle;
            else                               high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // ================================================================ phase detector
    // Tri-state PFD. The falling reference edge counts only in both-edge
    // mode, and the mode passes only while the reference is high, so no
    // reference event is made or lost by a mode change.
    logic    up         = 1'b0;
    logic    dn         = 1'b0;
    bit      resetting  = 1'b0;
    bit      falling_enabled = 1'b1;
    bit      up_rising  = 1'b0;
    realtime t_up       = 0.0;
    realtime t_dn       = 0.0;

    // latest completed comparison
    realtime t_compare   = -1.0e9;
    real     compare_error = 0.0;
    bit      compare_in_window = 1'b0;
    bit      compare_rising    = 1'b0;
    int      comparisons = 0;
    event    compared;

    // recent comparisons, by count modulo HISTORY
    localparam int HISTORY = 1024;
    realtime history_t_up  [HISTORY];
    real     history_error [HISTORY];

    always @* if (clk_ref) falling_enabled = both_edges;

    always @(posedge clk_ref) if (loaded && !up && !resetting) begin
        up        = 1'b1;
        up_rising = 1'b1;
        t_up      = $realtime;
    end

    always @(negedge clk_ref) if (loaded && falling_enabled && !up && !resetting) begin
        up        = 1'b1;
        up_rising = 1'b0;
        t_up      = $realtime;
    end

    always @(posedge clk_fb) if (loaded && !dn && !resetting) begin
        dn   = 1'b1;
        t_dn = $realtime;
    end

    always @(posedge up or posedge dn) begin
        if (up && dn && !resetting) begin
            resetting         = 1'b1;
            t_compare         = $realtime;
            compare_error     = t_dn - t_up;
            compare_in_window = (compare_error < 0.0 ? -compare_error : compare_error) < window * 1.0e12;
            compare_rising    = up_rising;
            history_t_up[comparisons % HISTORY]  = t_up;
            history_error[comparisons % HISTORY] = compare_error;
            comparisons++;
            -> compared;
            #(pfd_reset_delay * 1.0e12);
            up        = 1'b0;
            dn        = 1'b0;
            resetting = 1'b0;
        end
    end

    // ================================================================ window detector
    // Each result is settled RESULT_LAG after its feedback edge and held to
    // the next one. A comparison still open at that time is out of window.
    initial begin
        win  = 1'b0;
        rise = 1'b0;
        seq  = 1'b0;
    end

    always @(posedge clk_fb) begin : window_detector
        realtime t_fb;
        t_fb = $realtime;
        #(RESULT_LAG);
        if (t_compare >= t_fb) begin
            win  <= compare_in_window;
            rise <= compare_rising;
        end else begin
            win  <= 1'b0;
            rise <= 1'b0;
        end
        seq <= !seq;
    end

    // ================================================================ pump and filter
    // State at t_state: vctrl on C2, v_c1 on C1 behind the series resistor,
    // and the constant current into vctrl until the next event.
    real t_state = 0.0;
    real v_ctrl;
    real v_c1;
    real i_net     = 0.0;
    real r_series  = 10.0e3;
    bit  held      = 1'b0;
    real v_held    = 0.0;
    int  band_now  = 0;
    int  generation = 0;

    function automatic real ladder(input logic [1:0] tap);
        case (tap)
            2'd0:    return v_lo;
            2'd2:    return v_hi;
            default: return v_mid;
        endcase
    endfunction

    // The pump's output stage leaves compliance near the rails.
    function automatic real pump_current();
        real current;
        int  c;
        if (enable !== 1'b1 || preset_en === 1'b1) return 0.0;
        c = $isunknown(code) ? 0 : code;
        current = 0.0;
        if (up && v_ctrl < vdd - COMPLIANCE) current += (narrow === 1'b1) ? i_up_narrow[c] : i_up_wide[c];
        if (dn && v_ctrl > COMPLIANCE)       current -= (narrow === 1'b1) ? i_dn_narrow[c] : i_dn_wide[c];
        return current;
    endfunction

    // Exact solution of C2 dv/dt = i - (v - v1)/R, C1 dv1/dt = (v - v1)/R
    // for constant i: the total charge ramps, and the difference across R
    // relaxes with tau = R C1 C2 / (C1 + C2) towards i R C1 / (C1 + C2).
    // The ring is linearised at the state's vctrl until the next event.
    // Events come at least once a comparison and vctrl moves by millivolts
    // between them in lock, so the ring's curvature is lost only during
    // acquisition.
    real total_c;
    real charge;
    real tau;
    real settled;
    real relaxing;
    bit  at_rest;
    real f_state;
    real k_state;

    // state s seconds after t_state
    real vctrl_s;
    real vc1_s;
    real cycles_s;
    real frequency_s;

    function automatic void project(input real s);
        real decay;
        real difference;
        if (at_rest) begin
            vctrl_s     = held ? v_held : v_ctrl;
            vc1_s       = held ? v_held : v_c1;
            cycles_s    = f_state * s;
            frequency_s = f_state;
        end else begin
            decay       = $exp(-s / tau);
            difference  = settled + relaxing * decay;
            vctrl_s     = (charge + i_net * s + c1 * difference) / total_c;
            vc1_s       = (charge + i_net * s - c2 * difference) / total_c;
            cycles_s    = f_state * s + k_state * ((charge - total_c * v_ctrl) * s + i_net * s * s / 2.0
                                        + c1 * (settled * s + relaxing * tau * (1.0 - decay))) / total_c;
            frequency_s = f_state + k_state * (vctrl_s - v_ctrl);
            if (frequency_s < F_MIN) frequency_s = F_MIN;
        end
    endfunction

    // The ring table is read again only after vctrl has moved by 1 mV.
    real v_linear     = -1.0;
    int  band_linear  = -1;
    real scale_linear = 0.0;
    real f_linear;
    real k_linear;

    function automatic void linearise();
        real v;
        v = held ? v_held : v_ctrl;
        if (band_now != band_linear || ring_scale != scale_linear
                || v - v_linear > 1.0e-3 || v_linear - v > 1.0e-3) begin
            evaluate_ring(band_now, v);
            f_linear     = ring_f;
            k_linear     = ring_k;
            v_linear     = v;
            band_linear  = band_now;
            scale_linear = ring_scale;
        end
        f_state  = f_linear + k_linear * (v - v_linear);
        k_state  = k_linear;
        total_c  = c1 + c2;
        charge   = c1 * v_c1 + c2 * v_ctrl;
        tau      = r_series * c1 * c2 / total_c;
        settled  = i_net * r_series * c1 / total_c;
        relaxing = v_ctrl - v_c1 - settled;
        at_rest  = held || (i_net == 0.0 && (relaxing < 0.0 ? -relaxing : relaxing) < 1.0e-9);
    endfunction

    // ================================================================ divider state
    // cycles_left counts VCO cycles to the next divider event: the end of a
    // count, or one cycle into a count, where p is taken.
    real cycles_left  = 1.0;
    bit  taking_ratio = 1'b0;
    int  ratio        = 16;
    int  fb_pulses    = 0;

    // move the state to simulation time t (ps) under the present controls
    task automatic advance(input real t);
        real s;
        s = (t - t_state) * 1.0e-12;
        if (s <= 0.0) return;
        project(s);
        cycles_left -= cycles_s;
        v_ctrl  = (vctrl_s < 0.0) ? 0.0 : (vctrl_s > vdd) ? vdd : vctrl_s;
        v_c1    = (vc1_s < 0.0) ? 0.0 : (vc1_s > vdd) ? vdd : vc1_s;
        t_state = t;
        linearise();
    endtask

    // The state is advanced under the old controls before new ones apply,
    // and the divider is rescheduled only when a control has moved.
    task automatic take_controls();
        bit  held_new;
        real v_held_new;
        real r_new;
        int  band_new;
        real i_new;
        if (up || dn) advance($realtime);
        held_new   = preset_en === 1'b1;
        v_held_new = ladder(preset);
        r_new      = (narrow === 1'b1) ? r_narrow : r_wide;
        band_new   = $isunknown(band) ? band_now : band;
        i_new      = held_new ? 0.0 : pump_current() - leak;
        if (held_new != held || v_held_new != v_held || r_new != r_series
                || band_new != band_now || i_new != i_net) begin
            advance($realtime);
            held     = held_new;
            v_held   = v_held_new;
            r_series = r_new;
            band_now = band_new;
            i_net    = i_new;
            if (held) begin
                v_ctrl = v_held;
                v_c1   = v_held;
            end
            linearise();
            generation++;
        end
    endtask

    task automatic restart_state(input real vctrl_start, input real vc1_start);
        advance($realtime);
        t_state = $realtime;
        v_ctrl  = vctrl_start;
        v_c1    = vc1_start;
        take_controls();
        linearise();
        generation++;
    endtask

    always @(up or dn or enable or narrow or code or band or preset or preset_en)
        if (loaded) take_controls();

    // Near the rails the pump's compliance is taken again at every
    // reference edge, which bounds the overshoot when clk_fb is missing.
    always @(clk_ref)
        if (loaded && (up || dn) && (v_ctrl > vdd - 2.0 * COMPLIANCE || v_ctrl < 2.0 * COMPLIANCE))
            take_controls();

    // ================================================================ divider
    // Solve for the time at which cycles_left reaches zero by Newton steps
    // on the integral of frequency. The answer stands until a control moves.
    function automatic real time_to_event();
        real s;
        real error;
        if (cycles_left <= 0.0) return 0.0;
        s = cycles_left / f_state;
        if (!at_rest) begin
            for (int i = 0; i < 40; i++) begin
                project(s);
                error = cycles_s - cycles_left;
                s = s - error / frequency_s;
                if (s < 0.0) s = 0.0;
                if ((error < 0.0 ? -error : error) < 1.0e-6) break;
            end
        end
        return s * 1.0e12;
    endfunction

    initial clk_fb = 1'b0;

    initial begin : divider
        real delay;
        real period;
        int  seen_generation;
        bit  due;

        wait (loaded);
        forever begin
            seen_generation = generation;
            delay = time_to_event();
            due   = 1'b0;
            fork : countdown
                begin
                    #(delay);
                    due = 1'b1;
                    disable countdown;
                end
                begin
                    wait (generation != seen_generation);
                    disable countdown;
                end
            join

            if (due) begin
                advance($realtime);
                period = 1.0e12 / f_state;
                if (taking_ratio) begin
                    if (!$isunknown(p)) ratio = (p < 4) ? 4 : p;
                    cycles_left += ratio - 1;
                    taking_ratio = 1'b0;
                end else begin
                    cycles_left += 1.0;
                    taking_ratio = 1'b1;
                    fb_pulses++;
                    if (!fb_stopped && fb_pulses % fb_keep == 0) begin
                        delay = div_delay * 1.0e12;
                        if (fb_late_count > 0) begin
                            delay += fb_late;
                            fb_late_count--;
                        end
                        clk_fb <= #(delay) 1'b1;
                        clk_fb <= #(delay + 2.0 * period) 1'b0;
                    end
                end
            end
        end
    end

    // ================================================================ probes
    function automatic real vctrl_now();
        project(($realtime - t_state) * 1.0e-12);
        return vctrl_s;
    endfunction

    function automatic real vc1_now();
        project(($realtime - t_state) * 1.0e-12);
        return vc1_s;
    endfunction

    // Start the divider so that its next feedback edge falls at t_edge (ps),
    // for runs that start with the loop already near lock.
    task automatic place_feedback(input real t_edge);
        advance($realtime);
        taking_ratio = 1'b0;
        cycles_left  = (t_edge - div_delay * 1.0e12 - $realtime) * 1.0e-12 * f_state;
        generation++;
    endtask

endmodule

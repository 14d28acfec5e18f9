// ----------------------------------------------------------------------------
// levelgear_logic.sv   control logic of the levelgear PLL
// ----------------------------------------------------------------------------

module levelgear_logic #(
    parameter int COUNT_RATIO   = 16,
    parameter int COUNT_CYCLES  = 1024,
    parameter int SETTLE_CYCLES = 100
) (
    input  logic       clk_ref,
    input  logic       clk_fb,
    input  logic       por_n,
    input  logic       rst_n,
    input  logic       win,
    input  logic       rise,
    input  logic       seq,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic       both_edges,
    output logic       narrow,
    output logic       enable,
    output logic [2:0] code,
    output logic [3:0] band,
    output logic [4:0] p,
    output logic [1:0] preset,
    output logic       preset_en,
    output logic       lock,
    output logic [1:0] gear
);

    localparam logic [1:0] WIDE   = 2'd0;
    localparam logic [1:0] NARROW = 2'd2;

    // ---------------------------------------------------------------- resets
    logic ref_por_n;
    logic ref_reset_n;
    logic fb_por_n;

    levelgear_reset_sync ref_por_synchroniser (
        .clk           (clk_ref),
        .async_reset_n (por_n),
        .reset_n       (ref_por_n)
    );

    levelgear_reset_sync ref_reset_synchroniser (
        .clk           (clk_ref),
        .async_reset_n (por_n && rst_n),
        .reset_n       (ref_reset_n)
    );

    levelgear_reset_sync fb_por_synchroniser (
        .clk           (clk_fb),
        .async_reset_n (por_n),
        .reset_n       (fb_por_n)
    );

    // ---------------------------------------------------------------- registers
    logic [4:0] n_value;
    logic       n_written;
    logic       fast_start;
    logic       start_narrow;
    logic [3:0] band_value;
    logic [2:0] code_value;
    logic       band_override;
    logic       code_override;
    logic       closed;
    logic [3:0] trimmed_band;
    logic [2:0] trimmed_code;
    logic       band_error;
    logic       trim_error;

    levelgear_registers registers (
        .clk           (clk_ref),
        .reset_n       (ref_por_n),
        .we            (we),
        .addr          (addr),
        .wdata         (wdata),
        .rdata         (rdata),
        .lock          (lock),
        .gear          (gear),
        .busy          (!closed),
        .band_error    (band_error),
        .trim_error    (trim_error),
        .n_value       (n_value),
        .n_written     (n_written),
        .fast_start    (fast_start),
        .start_narrow  (start_narrow),
        .band          (band_value),
        .band_override (band_override),
        .code          (code_value),
        .code_override (code_override)
    );

    // ---------------------------------------------------------------- N handshake
    logic       resend;
    logic       n_send;
    logic       n_req;
    logic [4:0] n_data;
    logic       n_idle;
    logic       n_ack;
    logic [4:0] fb_n_value;
    logic       fb_n_update;

    assign n_send = n_written || resend;

    levelgear_n_transmit n_transmit (
        .clk     (clk_ref),
        .reset_n (ref_por_n),
        .n_value (n_value),
        .send    (n_send),
        .ack     (n_ack),
        .req     (n_req),
        .n_data  (n_data),
        .idle    (n_idle)
    );

    levelgear_n_receive n_receive (
        .clk     (clk_fb),
        .reset_n (fb_por_n),
        .req     (n_req),
        .n_data  (n_data),
        .n_value (fb_n_value),
        .update  (fb_n_update),
        .ack     (n_ack)
    );

    // ---------------------------------------------------------------- sequencer
    logic       fail;
    logic       hold;
    logic       counting;
    logic       started;
    logic       narrow_mode;
    logic       narrow_request;
    logic [7:0] fb_gray;
    logic [7:0] fb_count;

    levelgear_sequencer #(
        .COUNT_RATIO   (COUNT_RATIO),
        .COUNT_CYCLES  (COUNT_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) sequencer (
        .clk           (clk_ref),
        .reset_n       (ref_reset_n),
        .fast_start    (fast_start),
        .start_narrow  (start_narrow),
        .n_value       (n_value),
        .n_written     (n_written),
        .n_idle        (n_idle),
        .fail          (fail),
        .band_register (band_value),
        .band_override (band_override),
        .code_register (code_value),
        .code_override (code_override),
        .fb_count      (fb_count),
        .resend        (resend),
        .hold          (hold),
        .counting      (counting),
        .started       (started),
        .closed        (closed),
        .narrow_mode   (narrow_mode),
        .preset        (preset),
        .preset_en     (preset_en),
        .band          (trimmed_band),
        .code          (trimmed_code),
        .band_error    (band_error),
        .trim_error    (trim_error)
    );

    assign band = band_override ? band_value : trimmed_band;

    // While rst_n is low the held feedback domain follows the start_narrow
    // bit, so a run that starts in lock divides by N before the release.
    always_ff @(posedge clk_ref or negedge ref_por_n) begin
        if (!ref_por_n)
            narrow_request <= 1'b0;
        else
            narrow_request <= started ? narrow_mode : start_narrow;
    end

    // ---------------------------------------------------------------- feedback domain
    logic       fb_hold;
    logic       fb_narrow_mode;
    logic       fb_counting;
    logic [1:0] fb_gear;
    logic       fb_lock;

    levelgear_sync #(.WIDTH(3), .RESET_VALUE(3'b100)) fb_control_synchroniser (
        .clk     (clk_fb),
        .reset_n (fb_por_n),
        .d       ({hold, narrow_request, counting}),
        .q       ({fb_hold, fb_narrow_mode, fb_counting})
    );

    levelgear_gear #(.COUNT_RATIO(COUNT_RATIO)) gear_controller (
        .clk          (clk_fb),
        .reset_n      (fb_por_n),
        .hold         (fb_hold),
        .start_narrow (fb_narrow_mode),
        .counting     (fb_counting),
        .n_value      (fb_n_value),
        .n_update     (fb_n_update),
        .win          (win),
        .rise         (rise),
        .seq          (seq),
        .gear         (fb_gear),
        .lock         (fb_lock),
        .p            (p),
        .both_edges   (both_edges)
    );

    // The edge counter stays out of the hold, so it counts while the
    // sequencer restarts and a stopped clk_fb shows as a frozen count.
    levelgear_gray_counter edge_counter (
        .clk     (clk_fb),
        .reset_n (fb_por_n),
        .gray    (fb_gray)
    );

    levelgear_gray_receive edge_count_receive (
        .clk      (clk_ref),
        .reset_n  (ref_reset_n),
        .fb_gray  (fb_gray),
        .fb_count (fb_count)
    );

    // ---------------------------------------------------------------- status crossing
    logic [2:0] status_sync;
    logic [2:0] status_last;
    logic [2:0] status_stable;
    logic [1:0] gear_stable;
    logic       lock_stable;
    logic       lock_allowed;

    levelgear_sync #(.WIDTH(3)) status_synchroniser (
        .clk     (clk_ref),
        .reset_n (ref_por_n),
        .d       ({fb_lock, fb_gear}),
        .q       (status_sync)
    );

    assign {lock_stable, gear_stable} = status_stable;

    // The gear moves two bits at once from middle to narrow and from narrow
    // to wide, so a value is taken only when two samples in a row agree.
    always_ff @(posedge clk_ref or negedge ref_por_n) begin
        if (!ref_por_n) begin
            status_last   <= 3'd0;
            status_stable <= 3'd0;
        end else begin
            status_last <= status_sync;
            if (status_sync == status_last)
                status_stable <= status_sync;
        end
    end

    // A new N blanks lock until the feedback domain has dropped its own flag.
    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            lock_allowed <= 1'b0;
            lock         <= 1'b0;
            gear         <= WIDE;
        end else begin
            if (n_send)
                lock_allowed <= 1'b0;
            else if (n_idle && !lock_stable)
                lock_allowed <= 1'b1;

            lock <= closed && lock_allowed && lock_stable && !n_send;
            gear <= closed ? gear_stable : WIDE;
        end
    end

    // ---------------------------------------------------------------- supervisor
    levelgear_supervisor supervisor (
        .clk       (clk_ref),
        .reset_n   (ref_reset_n),
        .active    (closed),
        .n_changed (n_send),
        .gear      (gear_stable),
        .fb_count  (fb_count),
        .fail      (fail)
    );

    // ---------------------------------------------------------------- pump and filter controls
    // Middle and narrow gear comparisons are at rising reference edges, so
    // these change at falling edges with the pump idle. Timing exception: on
    // a return to the wide gear, narrow can fall at a falling edge that is a
    // wide-gear comparison. The loop has left the window by then.
    always_ff @(negedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n)
            enable <= 1'b0;
        else
            enable <= closed;
    end

    always_ff @(negedge clk_ref or negedge ref_por_n) begin
        if (!ref_por_n) begin
            narrow <= 1'b0;
            code   <= 3'd4;
        end else begin
            narrow <= closed ? gear_stable == NARROW : narrow_request;
            code   <= code_override ? code_value : trimmed_code;
        end
    end

endmodule

// ------------------------------------------------------------------------
// standin_cosim.sv   logic with behavioural PFD, window and divider
// ------------------------------------------------------------------------

// Bring-up wrapper for d_cosim. ngspice maps node lists MSB first.
// din  = {clk_ref, ck, fb_ext, up_ext, dn_ext, win_ext, rise_ext, seq_ext,
//         sel_div, sel_pfd, sel_win, por_n, rst_n, we, addr[1:0], wdata[7:0]}
// dout = {both_edges, narrow, enable, code[2:0], band[3:0], p[4:0],
//         preset[1:0], preset_en, lock, gear[1:0],
//         fb_m, up_m, upb_m, dn_m, dnb_m, win_m, rise_m, seq_m}

`timescale 1ps/1ps

module standin_cosim (
    input  [23:0] din,
    output [28:0] dout
);
    wire clk_ref  = din[23];
    wire ck       = din[22];
    wire fb_ext   = din[21];
    wire up_ext   = din[20];
    wire dn_ext   = din[19];
    wire win_ext  = din[18];
    wire rise_ext = din[17];
    wire seq_ext  = din[16];
    wire sel_div  = din[15];
    wire sel_pfd  = din[14];
    wire sel_win  = din[13];
    wire por_n    = din[12];
    wire rst_n    = din[11];
    wire we       = din[10];
    wire [1:0] addr  = din[9:8];


    wire both_edges, narrow, enable, preset_en, lock;
    wire [2:0] code;
    wire [3:0] band;
    wire [4:0] p;
    wire [1:0] preset, gear;
    wire [7:0] rdata;

    wire fb_m, up_m, dn_m, win_m, rise_m, seq_m;
    wire fb   = sel_div ? fb_m   : fb_ext;
    wire up   = sel_pfd ? up_m   : up_ext;
    wire dn   = sel_pfd ? dn_m   : dn_ext;
    wire win  = sel_win ? win_m  : win_ext;
    wire rise = sel_win ? rise_m : rise_ext;
    wire seq  = sel_win ? seq_m  : seq_ext;

    levelgear_logic logic_core (
        .clk_ref(clk_ref), .clk_fb(fb), .por_n(por_n), .rst_n(rst_n),
        .win(win), .rise(rise), .seq(seq),
        .we(we), .addr(addr), .wdata(din[7:0]), .rdata(rdata),
        .both_edges(both_edges), .narrow(narrow), .enable(enable), .code(code),
        .band(band), .p(p), .preset(preset), .preset_en(preset_en),
        .lock(lock), .gear(gear)
    );

    div_model    divider  (.ck(ck), .p(p), .fb(fb_m));
    pfd_model    detector (.ref_in(clk_ref), .fb(fb), .both_edges(both_edges), .up(up_m), .dn(dn_m));
    window_model window   (.ref_in(clk_ref), .fb(fb), .up(up), .dn(dn), .win(win_m), .rise(rise_m), .seq(seq_m));

    assign dout = {both_edges, narrow, enable, code, band, p, preset, preset_en, lock, gear,
                   fb_m, up_m, ~up_m, dn_m, ~dn_m, win_m, rise_m, seq_m};
endmodule

// ------------------------------------------------------------------------
// divider: ratio p read one input cycle after each output edge
// ------------------------------------------------------------------------
module div_model (input ck, input [4:0] p, output reg fb = 1'b0);
    integer count = 0;
    integer ratio = 8;

    always @(posedge ck) begin
        if (count == 1)
            ratio = (p < 4) ? 4 : p;
        if (count >= ratio - 1)
            count = 0;
        else
            count = count + 1;
        fb <= (count < ratio / 2);
    end
endmodule

// ------------------------------------------------------------------------
// tri-state PFD with both-edge reference path and 150 ps reset delay
// ------------------------------------------------------------------------
module pfd_model (input ref_in, input fb, input both_edges, output reg up = 1'b0, output reg dn = 1'b0);
    reg enable_falling = 1'b0;

    // the mode passes only while the reference is high
    always @* if (ref_in) enable_falling = both_edges;

    always @(posedge ref_in) up <= 1'b1;
    always @(negedge ref_in) if (enable_falling) up <= 1'b1;
    always @(posedge fb) dn <= 1'b1;

    always @(posedge up or posedge dn)
        if (up && dn) begin
            up <= #150 1'b0;
            dn <= #150 1'b0;
        end
endmodule

// ------------------------------------------------------------------------
// window detector: 2.5 ns window, results updated 3.5 ns after fb
// ------------------------------------------------------------------------
module window_model (input ref_in, input fb, input up, input dn,
                     output reg win = 1'b0, output reg rise = 1'b0, output reg seq = 1'b0);
    realtime start = 0;
    reg      in_window = 1'b0;
    reg      rising = 1'b0;
    wire     active = up | dn;

    always @(posedge active) start = $realtime;

    always @(posedge (up & dn)) begin
        in_window = ($realtime - start) < 2500.0;
        #300 rising = ref_in;
    end

    always @(posedge fb) begin
        #3500;
        win  <= in_window & ~active;
        rise <= rising;
        seq  <= ~seq;
    end
endmodule

// ----------------------------------------------------------------------------
// levelgear_cosim.sv   vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module levelgear_cosim (
    input  logic [17:0] din,
    output logic [20:0] dout
);

    logic [7:0] rdata;

    levelgear_logic logic_core (
        .clk_ref    (din[17]),
        .clk_fb     (din[16]),
        .por_n      (din[15]),
        .rst_n      (din[14]),
        .win        (din[13]),
        .rise       (din[12]),
        .seq        (din[11]),
        .we         (din[10]),
        .addr       (din[9:8]),
        .wdata      (din[7:0]),
        .rdata      (rdata),
        .both_edges (dout[20]),
        .narrow     (dout[19]),
        .enable     (dout[18]),
        .code       (dout[17:15]),
        .band       (dout[14:11]),
        .p          (dout[10:6]),
        .preset     (dout[5:4]),
        .preset_en  (dout[3]),
        .lock       (dout[2]),
        .gear       (dout[1:0])
    );

endmodule

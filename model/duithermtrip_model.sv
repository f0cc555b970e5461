// The IP at its pins with the analog channel as real numbers: the project's
// ctrl RTL drives the channel model exactly as it drives the transistors.
// logic_ok follows en as the switched logic supply does, up 20 ns after en
// rises and down 30 ns after it falls.
`timescale 1ns/1ps

module duithermtrip_model (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic [3:0] code,
    input  logic       tmode,
    input  real        temperature_c,
    input  real        vdd_v,
    input  real        ib_fraction,
    input  real        vbg_ratio,
    output logic       flag,
    output logic       valid,
    output logic       fault,
    output logic [6:0] trim
);

    logic pd, cal, thr_on, half, strobe, dec, ib_ok, logic_ok;
    logic [3:0] code_q;
    logic [6:0] dac;

    assign #(20, 30) logic_ok = en;

    ctrl control (
        .clk     (clk),
        .en      (en),
        .rst_n   (rst_n),
        .code    (code),
        .tmode   (tmode),
        .dec     (dec),
        .ib_ok   (ib_ok),
        .logic_ok(logic_ok),
        .pd      (pd),
        .cal     (cal),
        .thr_on  (thr_on),
        .code_q  (code_q),
        .dac     (dac),
        .half    (half),
        .strobe  (strobe),
        .flag    (flag),
        .valid   (valid),
        .fault   (fault),
        .trim    (trim)
    );

    channel analog (
        .pd           (pd),
        .cal          (cal),
        .thr_on       (thr_on),
        .half         (half),
        .strobe       (strobe),
        .code_q       (code_q),
        .dac          (dac),
        .temperature_c(temperature_c),
        .vdd_v        (vdd_v),
        .ib_fraction  (ib_fraction),
        .vbg_ratio    (vbg_ratio),
        .dec          (dec),
        .ib_ok        (ib_ok)
    );

endmodule

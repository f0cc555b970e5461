// Channel control: the switched core and the always-on hold part.
`timescale 1ns/1ps

module ctrl #(
    parameter int WAKE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic [3:0] code,
    input  logic       tmode,
    input  logic       dec,
    input  logic       ib_ok,
    input  logic       logic_ok,
    output logic       pd,
    output logic       cal,
    output logic       thr_on,
    output logic [3:0] code_q,
    output logic [6:0] dac,
    output logic       half,
    output logic       strobe,
    output logic       flag,
    output logic       valid,
    output logic       fault,
    output logic [6:0] trim
);

    logic decided, valid_core, flag_core, fault_core;
    logic [6:0] offset_code;

    ctrl_core #(
        .WAKE_CYCLES(WAKE_CYCLES)
    ) core (
        .clk        (clk),
        .en         (en),
        .rst_n      (rst_n),
        .logic_ok   (logic_ok),
        .code       (code),
        .tmode      (tmode),
        .dec        (dec),
        .ib_ok      (ib_ok),
        .cal        (cal),
        .thr_on     (thr_on),
        .code_q     (code_q),
        .dac        (dac),
        .half       (half),
        .strobe     (strobe),
        .flag       (flag_core),
        .decided    (decided),
        .valid      (valid_core),
        .fault      (fault_core),
        .offset_code(offset_code)
    );

    ctrl_hold hold (
        .en         (en),
        .rst_n      (rst_n),
        .logic_ok   (logic_ok),
        .decided    (decided),
        .valid_core (valid_core),
        .flag_core  (flag_core),
        .fault_core (fault_core),
        .offset_code(offset_code),
        .pd         (pd),
        .valid      (valid),
        .flag       (flag),
        .fault      (fault),
        .trim       (trim)
    );

endmodule

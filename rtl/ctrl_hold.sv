// Always-on part of the channel control: the held pins and the power-down line.
// The latches are open while the core reports a decision and en and the
// switched supply are up, so they close on a falling en before the core's
// supply collapses, and flag, fault and trim keep the last decision. valid
// comes a gated clock after the latches open and falls with them.
`timescale 1ns/1ps

module ctrl_hold (
    input  logic       en,
    input  logic       rst_n,
    input  logic       logic_ok,
    input  logic       decided,
    input  logic       valid_core,
    input  logic       flag_core,
    input  logic       fault_core,
    input  logic [6:0] offset_code,
    output logic       pd,
    output logic       valid,
    output logic       flag,
    output logic       fault,
    output logic [6:0] trim
);

    logic open;

    assign open  = decided & en & logic_ok;
    assign valid = valid_core & open;
    assign pd    = ~(en & rst_n & logic_ok);

    sg13g2_dlhrq_1 flag_latch  (.Q(flag),  .D(flag_core),  .GATE(open), .RESET_B(rst_n));
    sg13g2_dlhrq_1 fault_latch (.Q(fault), .D(fault_core), .GATE(open), .RESET_B(rst_n));

    for (genvar index = 0; index < 7; index++) begin : trim_latches
        sg13g2_dlhrq_1 latch (.Q(trim[index]), .D(offset_code[index]), .GATE(open), .RESET_B(rst_n));
    end

endmodule

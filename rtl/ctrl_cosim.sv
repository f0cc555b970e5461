// ctrl with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module ctrl_cosim (
    input  logic [10:0] inputs,
    output logic [25:0] outputs
);

    ctrl channel_ctrl (
        .clk     (inputs[0]),
        .en      (inputs[1]),
        .rst_n   (inputs[2]),
        .code    (inputs[6:3]),
        .tmode   (inputs[7]),
        .dec     (inputs[8]),
        .ib_ok   (inputs[9]),
        .logic_ok(inputs[10]),
        .pd      (outputs[0]),
        .cal     (outputs[1]),
        .thr_on  (outputs[2]),
        .code_q  (outputs[6:3]),
        .dac     (outputs[13:7]),
        .half    (outputs[14]),
        .strobe  (outputs[15]),
        .flag    (outputs[16]),
        .valid   (outputs[17]),
        .fault   (outputs[18]),
        .trim    (outputs[25:19])
    );

endmodule

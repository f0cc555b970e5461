// Channel control: clock gate, enable synchroniser, sequencer and SAR.
// The kit's latch clock gate runs the logic only while en is high or a phase
// is still closing, so power-down costs leakage alone. en is cleared into the
// synchroniser at once and released through two flops, so any low pulse on
// en, however short, restarts the wake count. valid is cleared as soon as en
// is low and rises only with the new decision; flag, fault and trim keep the
// last wake's values through power-down.
`timescale 1ns/1ps

module ctrl #(
    parameter int WAKE_CYCLES = 16
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic [3:0] code,
    input  logic       tmode,
    input  logic       dec,
    input  logic       ib_ok,
    output logic       pd,
    output logic       cal,
    output logic       thr_on,
    output logic [3:0] code_q,
    output logic [6:0] trim,
    output logic       half,
    output logic       strobe,
    output logic       flag,
    output logic       valid,
    output logic       fault
);

    logic gclk;
    logic busy;
    logic en_clear_n;
    logic en_meta, awake;
    logic sar_load, sar_run, sar_strobe;
    logic seq_strobe, decide;
    logic trim_fault, bias_fault;

    // clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(en | busy)
    );

    // enable synchroniser
    assign en_clear_n = rst_n & en;

    always_ff @(posedge gclk or negedge en_clear_n) begin
        if (!en_clear_n) begin
            en_meta <= 1'b0;
            awake   <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            awake   <= en_meta;
        end
    end

    sequencer #(
        .WAKE_CYCLES(WAKE_CYCLES)
    ) phases (
        .clk      (gclk),
        .rst_n    (rst_n),
        .awake    (awake),
        .tmode    (tmode),
        .code     (code),
        .busy     (busy),
        .pd       (pd),
        .cal      (cal),
        .thr_on   (thr_on),
        .code_q   (code_q),
        .sar_load (sar_load),
        .sar_run  (sar_run),
        .strobe_en(seq_strobe),
        .decide   (decide)
    );

    sar search (
        .clk      (gclk),
        .rst_n    (rst_n),
        .load     (sar_load),
        .run      (sar_run),
        .dec      (dec),
        .trim     (trim),
        .half     (half),
        .strobe_en(sar_strobe),
        .done     (),
        .fault    (trim_fault)
    );

    // Strobe in the low half of the gated clock. The enables change just after
    // the rising edge, while the inverted clock is low, so the AND is glitch free.
    assign strobe = (seq_strobe | sar_strobe) & ~gclk;

    // decision
    // A missing ib can leave the SAR anywhere between its ends, so the bias
    // detector is read with the decision as well.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            flag       <= 1'b0;
            bias_fault <= 1'b0;
        end else if (decide) begin
            flag       <= dec & ~trim_fault & ib_ok;
            bias_fault <= ~ib_ok;
        end
    end

    assign fault = trim_fault | bias_fault;

    always_ff @(posedge gclk or negedge en_clear_n) begin
        if (!en_clear_n)
            valid <= 1'b0;
        else if (decide)
            valid <= 1'b1;
    end

endmodule

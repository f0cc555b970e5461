// Switched part of the channel control (clock gate, enable synchroniser,
// sequencer and SAR), on the switched logic supply and held in reset until
// logic_ok reports that supply up. A low pulse on en clears the synchroniser,
// the sequencer, decided and valid, so it restarts the wake. The trim DAC
// follows the SAR's trial code, the trim latches in ctrl_hold take the offset
// code when decided opens them, and valid follows one gated clock later.
`timescale 1ns/1ps

module ctrl_core #(
    parameter int WAKE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       logic_ok,
    input  logic [3:0] code,
    input  logic       tmode,
    input  logic       dec,
    input  logic       ib_ok,
    output logic       cal,
    output logic       thr_on,
    output logic [3:0] code_q,
    output logic [6:0] dac,
    output logic       half,
    output logic       strobe,
    output logic       flag,
    output logic       decided,
    output logic       valid,
    output logic       fault,
    output logic [6:0] offset_code
);

    logic gclk;
    logic busy;
    logic core_rst_n, en_clear_n;
    logic en_meta, awake;
    logic sar_load, sar_resume, sar_run, sar_strobe, sar_last;
    logic seq_strobe, decide;
    logic trim_fault, bias_fault;
    logic ib_q;

    // clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(en | busy)
    );

    // The decision, fault and code registers are not cleared by en, so they
    // hold until ctrl_hold has closed its latches on a falling en.
    assign core_rst_n = rst_n & logic_ok;

    // enable synchroniser
    assign en_clear_n = core_rst_n & en;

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
        .rst_n    (en_clear_n),
        .awake    (awake),
        .tmode     (tmode),
        .code      (code),
        .sar_last  (sar_last),
        .busy      (busy),
        .cal       (cal),
        .thr_on    (thr_on),
        .half      (half),
        .code_q    (code_q),
        .sar_load  (sar_load),
        .sar_resume(sar_resume),
        .sar_run   (sar_run),
        .strobe_en (seq_strobe),
        .decide    (decide)
    );

    sar search (
        .clk        (gclk),
        .rst_n      (core_rst_n),
        .load       (sar_load),
        .resume     (sar_resume),
        .run        (sar_run),
        .dec        (dec),
        .code       (dac),
        .offset_code(offset_code),
        .strobe_en  (sar_strobe),
        .last       (sar_last),
        .done       (),
        .fault      (trim_fault)
    );

    // Strobe in the low half of the gated clock. The enables change just after
    // the rising edge, while the inverted clock is low, so the AND is glitch free.
    assign strobe = (seq_strobe | sar_strobe) & ~gclk;

    // ib detector
    // ib_ok comes straight from the analog detector and may move near its
    // trip, so it is registered once and flag and fault both read that copy.
    always_ff @(posedge gclk or negedge core_rst_n) begin
        if (!core_rst_n)
            ib_q <= 1'b0;
        else
            ib_q <= ib_ok;
    end

    // decision
    // A missing ib can leave the SAR anywhere between its ends, so the bias
    // detector is read with the decision as well.
    always_ff @(posedge gclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            flag       <= 1'b0;
            bias_fault <= 1'b0;
        end else if (decide) begin
            flag       <= dec & ~trim_fault & ib_q;
            bias_fault <= ~ib_q;
        end
    end

    assign fault = trim_fault | bias_fault;

    // latch open, then valid a clock later
    always_ff @(posedge gclk or negedge en_clear_n) begin
        if (!en_clear_n) begin
            decided <= 1'b0;
            valid   <= 1'b0;
        end else begin
            if (decide)
                decided <= 1'b1;
            valid <= decided;
        end
    end

endmodule
